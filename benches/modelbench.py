import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import intermod
import modelfit
import spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("petfold_core", "petfold_lobuf", "petfold_biasn", "petfold_biasp", "petfold_ifbuf")
MODEL_SOURCES = ("model/petfold.sv", "model/drive.sv")

FRF = 2.51e9
FLO = 2.5e9
FIF = 10e6
# forty steps to a period of the short two-tone run's 2.53 GHz tone, as benches/intermod.py requires
STEP = 9.8e-12
WINDOW = 100e-9
SOURCE_OHMS = 100.0

# the gain settles within 0.005 dB and the two-tone IIP3 within 0.15 dB of their values after
# 99 ns once 30 ns have passed (tt, extracted core)
LEAD_IN = 30e-9

LEVELS = (-30, -20, -15, -12, -9, -6)

# tones 10 MHz apart give IF lines at 20 and 30 MHz and products at 10 and 40 MHz, which a 100 ns
# window holds, half the window that the twotone bench's 5 MHz spacing needs
TWOTONE = (2.52e9, 2.53e9)
TWOTONE_DBM = -25

# the model's runs copy the twotone and gain benches
MODEL_TWOTONE = {"tones": 2, "prf_dbm": -25, "frf1": 2.51e9, "frf2": 2.515e9, "start_ns": 99,
                 "stop_ns": 300, "step_ps": 5}
MODEL_GAIN = {"tones": 1, "prf_dbm": -40, "frf1": FRF, "start_ns": 99, "stop_ns": 200, "step_ps": 5}

# windows of benches/modes.sp on the stimulus of benches/modes.inc: normal operation, then EN
# low, then PD high
MODE_WINDOWS = {"run": (12e-6, 13.5e-6), "standby": (20e-6, 21.5e-6), "pd": (30e-6, 31.5e-6)}

# at most four simulations at once, each on one thread
JOBS = 4


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    values = {name: os.environ[name] for name in names}
    try:
        values["vdd"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']!r}, not a number")
    values["SIGNOFF_TEMP"] = os.environ.get("SIGNOFF_TEMP", "")
    return values


def cell_sources(netlist):
    """Each cell's source as the netlist's comment line before it names it."""
    sources = {}
    try:
        lines = pathlib.Path(netlist).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}")
    for line in lines:
        match = re.match(r"\*\s+(petfold_\w+)(.*)", line)
        if match and match.group(1) in CELLS:
            sources[match.group(1)] = "extracted" if "extracted" in match.group(2) else "schematic"
    missing = [cell for cell in CELLS if cell not in sources]
    if missing:
        raise BenchError(f"{netlist} does not hold {', '.join(missing)}")
    return sources


def deck(title, env, parameters, stop, start, extra_saves=()):
    # ngspice saves its first point at the first step after tstart, so the record starts 1 ns
    # early to hold the whole window
    lines = [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *parameters,
        ".control",
        "set num_threads=1",
        "save v(ifp) v(ifn) v(emfp) v(emfn)" + "".join(f" {name}" for name in extra_saves),
        f"tran {STEP:g} {stop:g} {start - 1e-9:g} {STEP:g}",
        "let emfp = v(emfp)",
        "let emfn = v(emfn)",
        "let ifp = v(ifp)",
        "let ifn = v(ifn)",
    ]
    names = ["ifp", "ifn", "emfp", "emfn"]
    if "i(vdd)" in extra_saves:
        lines.append("let idd = -i(vdd)")
        names.append("idd")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata record.txt {' '.join(names)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def source_parameters(level_dbm, frf, frf2=None):
    lines = [
        f".param prf_dbm={level_dbm} loamp=1",
        ".param level_dbm={prf_dbm}",
        ".param power_w={1e-3*pwr(10, level_dbm/10)}",
        ".param vemf={sqrt(200*power_w)}",
        ".include benches/match.inc",
        f".param frf={frf:g}",
    ]
    if frf2 is not None:
        lines += [f".param frf2={frf2:g}", ".param vemf2={vemf}"]
    return lines + [".include benches/lo.inc", ".include benches/harness.inc", ".include benches/supply.inc"]


def onetone_deck(env, level_dbm):
    return deck(f"petfold model bench, one tone at {level_dbm} dBm", env,
                source_parameters(level_dbm, FRF), LEAD_IN + WINDOW, LEAD_IN, extra_saves=("i(vdd)",))


def twotone_deck(env):
    return deck(f"petfold model bench, two tones at {TWOTONE_DBM} dBm each", env,
                source_parameters(TWOTONE_DBM, *TWOTONE), LEAD_IN + WINDOW, LEAD_IN)


def gain_deck(env):
    # benches/gain.sp as the gain row runs it: its own lines below the signoff includes
    text = (ROOT / "benches" / "gain.sp").read_text().splitlines()
    body = [line.replace("wrdata gain.txt", "wrdata record.txt") for line in text[1:]]
    if not any("wrdata record.txt" in line for line in body):
        raise BenchError("benches/gain.sp has no 'wrdata gain.txt' line to redirect")
    lines = [text[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", *body]
    return "\n".join(lines) + "\n"


def modes_deck(env):
    lines = [
        "* petfold model bench, standby and power-down",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".param vemf=0 loamp=0",
        ".include benches/match.inc",
        ".include benches/lo.inc",
        ".include benches/harness.inc",
        ".include benches/modes.inc",
        ".control",
        "set num_threads=1",
        "save i(vdd) v(ifp) v(ifn)",
        "tran 5n 32u 0 10n",
        "let idd = -i(vdd)",
        "let ifp = v(ifp)",
        "let ifn = v(ifn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata record.txt ifp ifn idd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, stop):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    started = time.monotonic()
    try:
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    seconds = time.monotonic() - started
    log = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice in {folder} exited with {result.returncode}")
    problem = re.search(r"^.*(error|aborted|too small).*$", log, re.IGNORECASE | re.MULTILINE)
    if problem:
        raise BenchError(f"ngspice in {folder}: {problem.group(0).strip()}")
    record = folder / "record.txt"
    try:
        with open(record) as handle:
            header = handle.readline().split()
            last = None
            for line in handle:
                if line.strip():
                    last = line
    except OSError:
        raise BenchError(f"ngspice in {folder} wrote no record")
    try:
        end = float(last.split()[0]) if header and last else None
    except ValueError:
        end = None
    if end is None or abs(end - stop) > 1e-3 * stop:
        raise BenchError(f"the record in {folder} does not reach {stop:g} s")
    return header, seconds


def run_transistors(env, folder):
    # the longest run starts first, and the modes run, which is short on the cpu, last
    runs = {"gain": (gain_deck(env), 200e-9), "twotone": (twotone_deck(env), LEAD_IN + WINDOW)}
    runs.update({f"onetone_{level}": (onetone_deck(env, level), LEAD_IN + WINDOW) for level in LEVELS})
    runs["modes"] = (modes_deck(env), 32e-6)

    seconds = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(simulate, folder / name, *runs[name]) for name in runs}
        failures = []
        for name, future in futures.items():
            try:
                seconds[name] = future.result()[1]
            except BenchError as error:
                failures.append(str(error))
        if failures:
            raise BenchError("; ".join(failures))
    return seconds


def measure_transistors(folder):
    onetone = []
    for level in LEVELS:
        record = spectrum.read_record(folder / f"onetone_{level}" / "record.txt",
                                      ("ifp", "ifn", "emfp", "emfn", "idd"))
        onetone.append((level, spectrum.measure_gain(record, FIF, FRF, FLO, WINDOW)["gain_db"]))
        if level == min(LEVELS):
            t0, t1 = spectrum.last_window(record["time"], WINDOW, (FIF, FRF, FLO))
            difference = record["ifp"] - record["ifn"]
            common = (record["ifp"] + record["ifn"]) / 2
            measured = {
                "offset_v": spectrum.window_mean(record["time"], difference, t0, t1),
                "vcm_v": spectrum.window_mean(record["time"], common, t0, t1),
                "idd_run_a": spectrum.window_mean(record["time"], record["idd"], t0, t1),
            }

    record = spectrum.read_record(folder / "twotone" / "record.txt", intermod.COLUMNS)
    twotone = intermod.measure_intermod(record, *TWOTONE, FLO, WINDOW, SOURCE_OHMS)
    sign, cosines = intermod.product_signs(record, *TWOTONE, FLO, WINDOW)
    measured["twotone_prf_dbm"] = twotone["pin_dbm"]
    measured["im3_dbc"] = max(twotone["im3_low_dbc"], twotone["im3_high_dbc"])
    measured["im3_sign"] = sign

    record = spectrum.read_record(folder / "modes" / "record.txt", ("ifp", "ifn", "idd"))
    for mode, (t0, t1) in MODE_WINDOWS.items():
        current = spectrum.window_mean(record["time"], record["idd"], t0, t1)
        if mode != "run":
            measured[f"idd_{mode}_a"] = current
            measured[f"v_{mode}_v"] = spectrum.window_mean(
                record["time"], (record["ifp"] + record["ifn"]) / 2, t0, t1)
        elif current < measured["idd_run_a"] / 2:
            # the generators sat in their zero-current state, so standby would read low too
            raise BenchError(f"the modes run draws {current * 1e3:.3g} mA in normal operation with the "
                             "LO held, under half the running supply current")

    record = spectrum.read_record(folder / "gain" / "record.txt", spectrum.COLUMNS["gain"])
    gain = spectrum.measure_gain(record, FIF, FRF, FLO, spectrum.WINDOWS["gain"])["gain_db"]
    extra = {"transistor_gain_db": gain, "twotone_short_iip3_dbm": twotone["iip3_dbm"],
             "im3_sign_cosine": max(cosines, key=abs)}
    return onetone, measured, extra


def write_inputs(folder, onetone, measured):
    onetone_path = folder / "onetone.txt"
    onetone_path.write_text("prf_dbm gain_db\n" + "".join(f"{level:g} {gain:.8g}\n" for level, gain in onetone))
    measured_path = folder / "measured.txt"
    measured_path.write_text("".join(f"{name} {measured[name]:.10g}\n" for name in modelfit.MEASURED))
    return onetone_path, measured_path


def notes(env, sources):
    extracted = [cell for cell in CELLS if sources[cell] == "extracted"]
    schematic = [cell for cell in CELLS if sources[cell] == "schematic"]
    source = "; ".join(part for part in (
        f"{', '.join(extracted)} extracted (capacitance only)" if extracted else "",
        f"{', '.join(schematic)} schematic" if schematic else "") if part)
    levels = ", ".join(f"{level:g}" for level in LEVELS)
    return [
        f"from the model bench of signoff/petfold.toml (benches/modelbench.py) at corner "
        f"{env['SIGNOFF_CORNER']}, {env['vdd']:g} V, {env['SIGNOFF_TEMP']} C",
        f"transistor runs of the whole circuit: {source}",
        f"one tone at {FRF / 1e9:g} GHz at {levels} dBm, two tones at {TWOTONE[0] / 1e9:g} and "
        f"{TWOTONE[1] / 1e9:g} GHz at {TWOTONE_DBM} dBm each, {LEAD_IN * 1e9:g} ns lead-in and a "
        f"{WINDOW * 1e9:g} ns window",
        "offset, vcm and idd_run from the smallest one-tone run, standby and power-down from a "
        "transient like benches/modes.sp",
    ]


def run_model(env, folder, params):
    missing = [name for name in MODEL_SOURCES if not (ROOT / name).is_file()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing, so the model cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    simulation = folder / "petfold.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(simulation),
                                 *[str(ROOT / name) for name in MODEL_SOURCES]],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")

    def one(name, settings):
        record = folder / f"{name}.txt"
        arguments = [f"+params={params}", f"+record={record}", f"+vdd={env['vdd']:g}"]
        arguments += [f"+{key}={value:g}" for key, value in settings.items()]
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["vvp", "-n", str(simulation), *arguments], stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (folder / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0 or re.search(r"error|fatal", text, re.IGNORECASE):
            raise BenchError(f"the model's {name} run failed, see {folder / name}.log")
        return record

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        twotone_future = pool.submit(one, "twotone", MODEL_TWOTONE)
        gain_future = pool.submit(one, "gain", MODEL_GAIN)
        twotone_record, gain_record = twotone_future.result(), gain_future.result()

    record = spectrum.read_record(twotone_record, intermod.COLUMNS)
    twotone = intermod.measure_intermod(record, MODEL_TWOTONE["frf1"], MODEL_TWOTONE["frf2"], FLO,
                                        intermod.WINDOW, SOURCE_OHMS)
    record = spectrum.read_record(gain_record, spectrum.COLUMNS["gain"])
    gain = spectrum.measure_gain(record, FIF, FRF, FLO, spectrum.WINDOWS["gain"])
    return twotone, gain["gain_db"]


def main():
    started = time.monotonic()
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        sources = cell_sources(env["SIGNOFF_NETLIST"])
        seconds = run_transistors(env, folder)
        onetone, measured, extra = measure_transistors(folder)
        onetone_path, measured_path = write_inputs(folder, onetone, measured)
    except (BenchError, spectrum.MeasurementError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    params = folder / "params.txt"
    arguments = [str(onetone_path), str(measured_path), "--corner", env["SIGNOFF_CORNER"],
                 "--vdd", f"{env['vdd']:g}", "--out", str(params)]
    for note in notes(env, sources):
        arguments += ["--note", note]
    if modelfit.main(arguments) != 0:
        return 1

    try:
        twotone, model_gain = run_model(env, folder / "model", params)
    except (BenchError, spectrum.MeasurementError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    transistor_gain = extra["transistor_gain_db"]
    figures = {
        "iip3_dbm": twotone["iip3_dbm"],
        "model_im3_dbc": max(twotone["im3_low_dbc"], twotone["im3_high_dbc"]),
        "model_gain_db": model_gain,
        "transistor_gain_db": transistor_gain,
        "gain_err_db": abs(model_gain - transistor_gain),
        "transistor_short_iip3_dbm": extra["twotone_short_iip3_dbm"],
        "transistor_im3_dbc": measured["im3_dbc"],
        "im3_sign_cosine": extra["im3_sign_cosine"],
        "offset_mv": measured["offset_v"] * 1e3,
        "vcm_v": measured["vcm_v"],
        "idd_run_ma": measured["idd_run_a"] * 1e3,
        "idd_standby_ma": measured["idd_standby_a"] * 1e3,
        "idd_pd_ua": measured["idd_pd_a"] * 1e6,
        "v_standby_v": measured["v_standby_v"],
        "v_pd_v": measured["v_pd_v"],
        "longest_run_s": max(seconds.values()),
        "bench_s": time.monotonic() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
