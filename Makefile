SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/petfold.toml
# the netlists that the layout keys of $(CONFIG) select, stated in every record it writes
NETLISTS := netlists: LO buffer schematic, core, generators and IF buffer extracted
BENCHES := gain lowif offset op startup modes noise bias devices lobuf twotone
JOBS ?= 3
LEVELS := -40,-30,-25,-20,-17,-14,-11,-8,-5
COMPRESSION_CORNERS := tt ss_cold ff_hot fs_cold
SEEDS := 300
CROSSINGS := ss_cold_typres,ff_hot_lowvdd,ss_passives_low,ff_passives_high
CROSSING_BENCHES := op startup modes gain
MODEL_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot
MODEL_FIGURES := a1_v_per_v a3_per_v2 ulim_v iip3_fit_dbm iip3_dbm transistor_short_iip3_dbm model_gain_db transistor_gain_db gain_err_db fit_rms_db bench_s
MODEL_RUNS := build/model-params
# each corner's model bench runs four simulations at once
MODEL_JOBS ?= 1

.PHONY: setup results test unit licon15 signoff block-currents bias-seeds compression crossings offset-seeds lo-sensitivity wake gain-seeds model-sweep twotone-spectrum record plots layout picture model-test model-params

# every bench at tt at once, one simulation a core; signoff sim exits non-zero when a row misses
CORES ?= $(shell nproc)

results: setup layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt -j $(CORES) --out build/results

test: setup layout licon15 unit model-test signoff

# the python packages that the measurement scripts and tests import, installed by pip when any is
# missing. requirements.txt names each package by its module name.
setup:
	@$(PYTHON) -c "import $$(paste -sd, requirements.txt)" 2> /dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt \
	  || { echo "make setup: the packages of requirements.txt ($$(paste -sd ' ' requirements.txt)) are missing from $(PYTHON) and pip could not install them" >&2; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; \
	for name in $(CONFIGS); do $(SIGNOFF) run signoff/$$name.toml || status=1; done; \
	exit $$status

layout:
	@$(PYTHON_EXE) -c "import klayout.db" || { echo "make layout: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py build/gds/petfold_core.gds
	$(PYTHON_EXE) layout/lobuf.py build/gds/petfold_lobuf.gds
	$(PYTHON_EXE) layout/biasn.py build/gds/petfold_biasn.gds
	$(PYTHON_EXE) layout/biasp.py build/gds/petfold_biasp.gds
	$(PYTHON_EXE) layout/ifbuf.py build/gds/petfold_ifbuf.gds

# licon.15 of the kit (npc round each poly contact by 0.1 um) in the five drawn blocks, which the
# sign-off DRC does not check (layout/licon15.py says why)
licon15: layout
	$(PYTHON_EXE) layout/licon15.py $(foreach block,core lobuf biasn biasp ifbuf,build/gds/petfold_$(block).gds)

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/petfold_core.gds doc/core_layout.png
	for block in lobuf biasn biasp ifbuf; do \
	  $(PYTHON_EXE) layout/picture.py build/gds/petfold_$$block.gds doc/$${block}_layout.png 600 500 || exit 1; \
	done

comma := ,
space := $(empty) $(empty)
COMPRESSION_RUN := build/compression

# the gain bench at each rf level and corner, then the input 1 dB point of each corner. loamp=1
# keeps the row gain_weak_lo from running every level a second time. a sim that misses a row
# still leaves its figure; a missing figure makes the table garbled and fails here.
compression:
	@mkdir -p $(COMPRESSION_RUN)
	@echo "# written by make compression: signoff sim $(CONFIG) gain --corner $(subst $(space),$(comma),$(COMPRESSION_CORNERS)) --at loamp=1 --at prf_dbm=$(LEVELS), on transistors ($(NETLISTS))" > results/compression.txt
	@$(SIGNOFF) sim $(CONFIG) gain -j $(JOBS) --corner $(subst $(space),$(comma),$(COMPRESSION_CORNERS)) \
	  --at loamp=1 --at prf_dbm=$(LEVELS) --out $(COMPRESSION_RUN)/sim > $(COMPRESSION_RUN)/sim.log || true
	@status=0; \
	for corner in $(COMPRESSION_CORNERS); do \
	  table=$(COMPRESSION_RUN)/$$corner.txt; \
	  echo "prf_dbm gain_db" > $$table; \
	  for level in $(subst $(comma), ,$(LEVELS)); do \
	    echo "$$level $$(sed -n 's/^gain_db = //p' $(COMPRESSION_RUN)/sim/spec/gain/$${corner}_loamp_1.0_prf_dbm_$$level.0/post.log)" >> $$table; \
	  done; \
	  figures=$$($(PYTHON) benches/compression.py $$table); code=$$?; \
	  echo "$$corner $$(echo $$figures) $$(tr '\n' ' ' < $$table)" | tee -a results/compression.txt; \
	  if [ $$code -ne 0 ] && [ $$code -ne 3 ]; then status=1; fi; \
	done; \
	exit $$status

# the gain bench over the open-circuit LO level at every corner, from the 50 ohm LO sources and
# through 1.5 kohm a side. a row missed at a low level is a figure like any other, so the sim's
# status is not used. a run that printed no gain is listed, and its missing figure fails the table.
LO_CORNERS ?= tt ss_cold ff_hot fs_cold sf_hot
LO_LEVELS ?= 1,0.8,0.6,0.5,0.4,0.3,0.2
LO_RESISTANCES := 50,1500
LO_RUN := build/lo_sensitivity

lo-sensitivity:
	@rm -rf $(LO_RUN) && mkdir -p $(LO_RUN)
	@corners=$(subst $(space),$(comma),$(strip $(LO_CORNERS))); \
	sweep="--corner $$corners --at loamp=$(LO_LEVELS) --at rlo=$(LO_RESISTANCES)"; \
	{ echo "# written by make lo-sensitivity: signoff sim $(CONFIG) gain $$sweep ($(NETLISTS))"; \
	  echo "# loamp is the open-circuit level of both LO sources (1 gives 600 mVp differential), rlo the resistance of each LO source in ohm."; \
	  echo "# The gains are in dB at each loamp. least_loamp is the least level whose gain, and that of every level above it, is within 1 dB of the gain at loamp 1 from the same source resistance."; \
	} > results/lo_sensitivity.txt; \
	$(SIGNOFF) sim $(CONFIG) gain -j $(JOBS) $$sweep --out $(LO_RUN)/sim > $(LO_RUN)/sim.log 2>&1; \
	$(PYTHON) benches/losweep.py $(LO_RUN)/sim/spec/gain --corners $$corners --levels $(LO_LEVELS) \
	  --resistances $(LO_RESISTANCES) >> results/lo_sensitivity.txt 2> $(LO_RUN)/losweep.log; \
	status=$$?; \
	grep -E '^(gain |row |Not a sign-off|SIGNOFF)' $(LO_RUN)/sim.log | grep -v '^gain .*gain_db=' | sed 's/^/# /' >> results/lo_sensitivity.txt; \
	sed 's/^/# /' $(LO_RUN)/losweep.log >> results/lo_sensitivity.txt; \
	cat results/lo_sensitivity.txt; \
	exit $$status

# the wake bench at tt and ss_cold. a corner whose run failed, or whose IF had not settled, is
# listed with the reason and makes the target fail.
WAKE_CORNERS ?= tt ss_cold
WAKE_FIGURES := wake_ns window_0_100_ns_db window_100_200_ns_db window_200_300_ns_db window_300_400_ns_db window_400_500_ns_db shortfall_0_100_ns_db shortfall_100_200_ns_db shortfall_200_300_ns_db shortfall_300_400_ns_db
WAKE_RUN := build/wake

wake:
	@rm -rf $(WAKE_RUN) && mkdir -p $(WAKE_RUN)
	@corners=$(subst $(space),$(comma),$(strip $(WAKE_CORNERS))); \
	{ echo "# written by make wake: signoff sim $(CONFIG) wake --corner $$corners ($(NETLISTS))"; \
	  echo "# EN rises at 100 ns with the LO at loamp 1 and the RF at -40 dBm. Each window is a 100 ns projection of IFP - IFN onto 10 MHz after EN crosses half the supply, in dB against the last window (500 to 600 ns)."; \
	  echo "# wake_ns is the start of the first window from which every window is within 0.5 dB of the last, and each shortfall is a window's distance below the last in dB."; \
	  echo "corner $(WAKE_FIGURES)"; \
	} > results/wake.txt; \
	TIMEFORMAT='# CPU time %U s user and %S s system, %R s elapsed'; \
	{ time $(SIGNOFF) sim $(CONFIG) wake -j $(JOBS) --corner $$corners --out $(WAKE_RUN)/sim > $(WAKE_RUN)/sim.log 2>&1; } 2> $(WAKE_RUN)/time.log; \
	status=$$?; \
	for corner in $(WAKE_CORNERS); do \
	  log=$(WAKE_RUN)/sim/spec/wake/$$corner/post.log; row=$$corner; \
	  for figure in $(WAKE_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = //p" $$log 2> /dev/null); \
	    [ -n "$$value" ] || { row=""; break; }; \
	    row="$$row $$value"; \
	  done; \
	  if [ -n "$$row" ]; then echo "$$row" >> results/wake.txt; \
	  else \
	    reason=$$(head -n 1 $$log 2> /dev/null); \
	    [ -n "$$reason" ] || reason=$$(grep -m 1 "^wake $$corner" $(WAKE_RUN)/sim.log); \
	    echo "# $$corner gave no wake figures: $${reason:-no run, see $(WAKE_RUN)/sim.log}" >> results/wake.txt; status=1; \
	  fi; \
	done; \
	grep -E '^SIGNOFF' $(WAKE_RUN)/sim.log | sed 's/^/# /' >> results/wake.txt; \
	cat $(WAKE_RUN)/time.log >> results/wake.txt; \
	cat results/wake.txt; \
	exit $$status

# the gain bench over GAIN_SEEDS mismatch samples at tt, sample n with seed n as in the rows'
# samples. the gain rows run once more without mismatch, which the record lists too.
GAIN_SEEDS ?= 30
GAIN_SEEDS_RUN := build/gain_seeds

gain-seeds:
	@rm -rf $(GAIN_SEEDS_RUN) && mkdir -p $(GAIN_SEEDS_RUN)
	@command="signoff sim $(CONFIG) gain --corner tt --samples $(GAIN_SEEDS) --at loamp=1"; \
	echo "# written by make gain-seeds: $$command ($(NETLISTS))" > results/gain_seeds.txt; \
	TIMEFORMAT='# CPU time %U s user and %S s system, %R s elapsed'; \
	{ time $(SIGNOFF) sim $(CONFIG) gain -j $(JOBS) --corner tt --samples $(GAIN_SEEDS) --at loamp=1 \
	    --out $(GAIN_SEEDS_RUN)/sim > $(GAIN_SEEDS_RUN)/sim.log 2>&1; } 2> $(GAIN_SEEDS_RUN)/time.log; \
	status=$$?; \
	$(PYTHON) benches/seeds.py $(GAIN_SEEDS_RUN)/sim/spec/gain $(GAIN_SEEDS) --figure gain_db --prefix tt_loamp_1.0 \
	  --worst least >> results/gain_seeds.txt 2>&1 || status=1; \
	grep -E '^(gain |row |Not a sign-off|SIGNOFF)' $(GAIN_SEEDS_RUN)/sim.log | sed 's/^/# /' >> results/gain_seeds.txt; \
	cat $(GAIN_SEEDS_RUN)/time.log >> results/gain_seeds.txt; \
	grep -vE '^[0-9]' results/gain_seeds.txt; \
	exit $$status

# the offset bench over $(SEEDS) mismatch samples at tt. sample n has seed n, so the first 30 are
# those of the offset row. a missed row is recorded like a met one and makes the target fail.
OFFSET_RUN := build/offset_seeds

offset-seeds:
	@mkdir -p $(OFFSET_RUN)
	@command="signoff sim $(CONFIG) offset --corner tt --samples $(SEEDS)"; \
	echo "# written by make offset-seeds: $$command ($(NETLISTS))" > results/offset_seeds.txt; \
	$(SIGNOFF) sim $(CONFIG) offset -j $(JOBS) --corner tt --samples $(SEEDS) --out $(OFFSET_RUN)/sim > $(OFFSET_RUN)/sim.log; \
	status=$$?; \
	$(PYTHON) benches/seeds.py $(OFFSET_RUN)/sim/spec/offset $(SEEDS) >> results/offset_seeds.txt 2>&1 || status=1; \
	grep -E '^(row|Not a sign-off)' $(OFFSET_RUN)/sim.log | sed 's/^/# /' >> results/offset_seeds.txt; \
	grep -vE '^[0-9]' results/offset_seeds.txt; \
	exit $$status

# the model's record driver in icarus, two tones at each level of SWEEP_LEVELS at tt. a level
# whose run or measurement fails is recorded with its message and makes the target fail.
MODEL_SOURCES := model/petfold.sv model/drive.sv
MODEL_BUILD := build/model
MODEL_PARAMS := model/params/tt.txt
SWEEP_LEVELS := -40 -35 -30 -25 -20 -15 -10 -5
TWOTONE := +tones=2 +stop_ns=300

$(MODEL_BUILD)/petfold_drive.vvp: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

model-sweep: $(MODEL_BUILD)/petfold_drive.vvp
	@echo "# written by make model-sweep: vvp $(MODEL_BUILD)/petfold_drive.vvp +params=$(MODEL_PARAMS) $(TWOTONE) +prf_dbm=LEVEL, then benches/intermod.py, on the model" > results/model_twotone_sweep.txt
	@echo "prf_dbm if_mv im3_low_dbc im3_high_dbc iip3_dbm" >> results/model_twotone_sweep.txt
	@status=0; \
	for level in $(SWEEP_LEVELS); do \
	  record=$(MODEL_BUILD)/twotone_$$level.txt; \
	  if ! vvp -n $(MODEL_BUILD)/petfold_drive.vvp +params=$(MODEL_PARAMS) $(TWOTONE) +prf_dbm=$$level +record=$$record > $(MODEL_BUILD)/twotone_$$level.log 2>&1; then \
	    echo "# $$level dBm: the model run failed: $$(tail -n 1 $(MODEL_BUILD)/twotone_$$level.log)" >> results/model_twotone_sweep.txt; status=1; continue; \
	  fi; \
	  if ! figures=$$($(PYTHON) benches/intermod.py --file $$record 2>&1); then \
	    echo "# $$level dBm: $$figures" >> results/model_twotone_sweep.txt; status=1; continue; \
	  fi; \
	  row=$$level; \
	  for name in if_mv im3_low_dbc im3_high_dbc iip3_dbm; do \
	    row="$$row $$(echo "$$figures" | sed -n "s/^$$name = //p")"; \
	  done; \
	  echo "$$row" >> results/model_twotone_sweep.txt; \
	done; \
	cat results/model_twotone_sweep.txt; \
	exit $$status

# the twotone bench at tt and the model with the same tones at -25 dBm each, projected onto every
# multiple of 5 MHz up to 50 MHz. a missed row of the bench still leaves its record.
SPECTRUM_RUN := build/twotone_spectrum

twotone-spectrum: $(MODEL_BUILD)/petfold_drive.vvp
	@mkdir -p $(SPECTRUM_RUN)
	@echo "# written by make twotone-spectrum: signoff sim $(CONFIG) twotone --corner tt ($(NETLISTS)) and vvp $(MODEL_BUILD)/petfold_drive.vvp +params=$(MODEL_PARAMS) $(TWOTONE) +prf_dbm=-25 (model), then benches/ifspectrum.py, peak amplitude of IFP - IFN" > results/twotone_spectrum_tt.txt
	@$(SIGNOFF) sim $(CONFIG) twotone --corner tt -j 1 --out $(SPECTRUM_RUN)/sim > $(SPECTRUM_RUN)/sim.log || true
	@status=0; \
	vvp -n $(MODEL_BUILD)/petfold_drive.vvp +params=$(MODEL_PARAMS) $(TWOTONE) +prf_dbm=-25 +record=$(SPECTRUM_RUN)/model.txt > $(SPECTRUM_RUN)/model.log 2>&1 \
	  || { echo "# the model run failed: $$(tail -n 1 $(SPECTRUM_RUN)/model.log)" >> results/twotone_spectrum_tt.txt; status=1; }; \
	$(PYTHON) benches/ifspectrum.py transistor=$(SPECTRUM_RUN)/sim/spec/twotone/tt/twotone.txt model=$(SPECTRUM_RUN)/model.txt \
	  >> results/twotone_spectrum_tt.txt 2>&1 || status=1; \
	cat results/twotone_spectrum_tt.txt; \
	exit $$status

# the tables and verdicts of the last signoff run of every configuration, for the README, the
# datasheet and the plots. RUNS names the folder that holds the runs, for example a clean clone's build/signoff.
CONFIGS := petfold core lobuf bias ifbuf
RUNS ?= build/signoff

record:
	@for name in $(CONFIGS); do \
	  for file in spec/values.csv spec/table.md report.json; do \
	    [ -s $(RUNS)/$$name/$$file ] || { echo "make record: $(RUNS)/$$name/$$file is missing, run signoff run signoff/$$name.toml first" >&2; exit 1; }; \
	  done; \
	done
	@echo "# written by make record from $(RUNS), the verdict of each signoff run signoff/NAME.toml" > results/verdicts.txt
	@for name in $(CONFIGS); do \
	  stamp=$$(date -u -r $(RUNS)/$$name/report.json '+%Y-%m-%d %H:%M UTC'); \
	  verdict=$$($(PYTHON) -c "import json, sys; print(json.load(open(sys.argv[1]))['verdict'])" $(RUNS)/$$name/report.json) || exit 1; \
	  echo "$$name $$verdict $$stamp" >> results/verdicts.txt; \
	  netlists=$$([ $$name = petfold ] && echo "$(NETLISTS)" || echo "netlists: the drawn block extracted, the rest of its bench schematic"); \
	  { echo "# copied by make record from $(RUNS)/$$name/spec, written by signoff run signoff/$$name.toml at $$stamp, verdict $$verdict ($$netlists)"; cat $(RUNS)/$$name/spec/values.csv; } > results/signoff_$$name.csv; \
	  { echo "<!-- copied by make record from $(RUNS)/$$name/spec, written by signoff run signoff/$$name.toml at $$stamp, verdict $$verdict ($$netlists) -->"; cat $(RUNS)/$$name/spec/table.md; } > results/signoff_$$name.md; \
	done
	@cat results/verdicts.txt

# the supply current of each block at the five corners, and the generators' output currents over
# 30 mismatch seeds at tt, each record headed by its command and closed by its CPU time
FIVE_CORNERS := tt,ss_cold,ff_hot,fs_cold,sf_hot

block-currents: setup layout
	@mkdir -p build/block_currents
	@status=0; { echo "# written by make block-currents: signoff sim $(CONFIG) lobuf --corner $(FIVE_CORNERS) ($(NETLISTS))"; \
	  TIMEFORMAT='# CPU time %U s user and %S s system, %R s elapsed'; \
	  time $(SIGNOFF) sim $(CONFIG) lobuf --corner $(FIVE_CORNERS) -j $(JOBS) --out build/block_currents || status=1; } > results/block_currents.txt 2>&1; \
	cat results/block_currents.txt; exit $$status

bias-seeds: setup layout
	@mkdir -p build/bias_seeds
	@status=0; { echo "# written by make bias-seeds: signoff sim $(CONFIG) bias --corner tt --samples 30 ($(NETLISTS))"; \
	  TIMEFORMAT='# CPU time %U s user and %S s system, %R s elapsed'; \
	  time $(SIGNOFF) sim $(CONFIG) bias --corner tt --samples 30 -j $(JOBS) --out build/bias_seeds || status=1; } > results/bias_seeds.txt 2>&1; \
	cat results/bias_seeds.txt; exit $$status

plots: setup
	$(PYTHON) doc/plots.py

# each block's shortest bench once at the crossings of the ranges. a missed row is recorded in
# the file like a met one and makes the target fail.
crossings:
	@echo "# written by make crossings: signoff sim benches/crossings.toml BENCH --samples 0 --corner $(CROSSINGS), for $(CROSSING_BENCHES) ($(NETLISTS))" > results/crossings.txt
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench -j $(JOBS) --samples 0 --corner $(CROSSINGS) --out build/crossings/$$bench 2>&1 | tee -a results/crossings.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	exit $$status

MODEL_PASS := $(sort $(wildcard tests/cases/model_pass_*.txt model/params/*.txt))
MODEL_FAIL := $(sort $(wildcard tests/cases/model_fail_*.txt))
VERILATOR_FLAGS := --binary --timing -Wall -j 1

# the testbench in both simulators on every parameter file meant to pass, then every broken file,
# which must stop the model with the words on its "# expect:" line. the driver's record is read
# back once in each simulator.
model-test:
	@for tool in iverilog vvp verilator; do \
	  command -v $$tool > /dev/null || { echo "make model-test: $$tool is missing" >&2; exit 1; }; \
	done
	@mkdir -p $(MODEL_BUILD)/log
	iverilog -g2012 -o $(MODEL_BUILD)/tb_petfold.vvp model/petfold.sv model/tb_petfold.sv
	iverilog -g2012 -o $(MODEL_BUILD)/petfold_drive.vvp model/petfold.sv model/drive.sv
	verilator $(VERILATOR_FLAGS) --top-module tb_petfold -Mdir $(MODEL_BUILD)/verilator_tb -o tb_petfold \
	  model/petfold.sv model/tb_petfold.sv > $(MODEL_BUILD)/log/verilator_tb.log
	verilator $(VERILATOR_FLAGS) --top-module petfold_drive -Mdir $(MODEL_BUILD)/verilator_drive -o petfold_drive \
	  model/petfold.sv model/drive.sv > $(MODEL_BUILD)/log/verilator_drive.log
	@status=0; \
	icarus_tb="vvp -n $(MODEL_BUILD)/tb_petfold.vvp"; verilator_tb=$(MODEL_BUILD)/verilator_tb/tb_petfold; \
	icarus_drive="vvp -n $(MODEL_BUILD)/petfold_drive.vvp"; verilator_drive=$(MODEL_BUILD)/verilator_drive/petfold_drive; \
	for params in $(MODEL_PASS); do \
	  for sim in icarus verilator; do \
	    log=$(MODEL_BUILD)/log/$$sim.$$(echo $$params | tr / _); run=$${sim}_tb; \
	    if $${!run} +petfold_params=$$params > $$log 2>&1 && grep -q '^tb_petfold: PASS' $$log; then \
	      echo "$$sim $$params: pass"; \
	    else \
	      echo "$$sim $$params: FAIL, see $$log"; grep -m 20 -e FAIL -e atal $$log; status=1; \
	    fi; \
	  done; \
	done; \
	for params in $(MODEL_FAIL) $(MODEL_BUILD)/absent.txt; do \
	  expect=$$(sed -n 's/^# expect: //p' $$params 2> /dev/null); \
	  [ -e $$params ] || expect="cannot open parameter file"; \
	  if [ -z "$$expect" ]; then echo "$$params has no '# expect:' line"; status=1; continue; fi; \
	  for sim in icarus verilator; do \
	    log=$(MODEL_BUILD)/log/$$sim.$$(echo $$params | tr / _); run=$${sim}_tb; \
	    if ( $${!run} +petfold_params=$$params > $$log 2>&1 ) 2> /dev/null; then \
	      echo "$$sim $$params: ran to the end, must stop"; status=1; \
	    elif grep -qF "$$expect" $$log; then \
	      echo "$$sim $$params: stopped as it must ($$expect)"; \
	    else \
	      echo "$$sim $$params: stopped without \"$$expect\", see $$log"; status=1; \
	    fi; \
	  done; \
	done; \
	for sim in icarus verilator; do \
	  record=$(MODEL_BUILD)/$$sim.gain.txt; run=$${sim}_drive; rm -f $$record; \
	  if $${!run} +params=tests/cases/model_pass_typical.txt +record=$$record > $(MODEL_BUILD)/log/$$sim.drive.log 2>&1 \
	    && figures=$$($(PYTHON) benches/spectrum.py gain --file $$record); then \
	    echo "$$sim driver record, -40 dBm:" $$figures; \
	  else \
	    echo "$$sim driver record: FAIL, see $(MODEL_BUILD)/log/$$sim.drive.log"; status=1; \
	  fi; \
	done; \
	exit $$status

# the model bench at every corner, then each corner's parameter file into model/params and the
# figures into results/model.txt. a missed row still leaves the files and makes the target fail.
model-params:
	@mkdir -p model/params
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out $(MODEL_RUNS) || status=1; \
	echo "# written by make model-params: $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS), on transistors ($(NETLISTS)) and the model in Icarus; generated, do not edit" > results/model.txt; \
	echo "corner $(MODEL_FIGURES)" >> results/model.txt; \
	for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
	  run=$(MODEL_RUNS)/spec/model/$$corner; \
	  cp $$run/params.txt model/params/$$corner.txt || exit 1; \
	  row=$$corner; \
	  for figure in $(MODEL_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = //p" $$run/command.log); \
	    [ -n "$$value" ] || { echo "make model-params: $$run/command.log gives no $$figure" >&2; exit 1; }; \
	    row="$$row $$value"; \
	  done; \
	  echo "$$row" | tee -a results/model.txt; \
	done; \
	exit $$status
