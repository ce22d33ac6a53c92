module tb_petfold;
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP_NS = 0.005;
  localparam real FRF1 = 2.51e9;
  localparam real FRF2 = 2.515e9;
  localparam real FLO = 2.5e9;
  localparam real LO_PEAK = 0.3;

  // IF lines: the two tones, 2 f1 - f2 and 2 f2 - f1, then the widest IF
  localparam int LINES = 5;
  localparam real FRF_WIDE = 2.55e9;

  function automatic real line_hz(int line);
    case (line)
      0: return 10e6;
      1: return 15e6;
      2: return 5e6;
      3: return 20e6;
      default: return 50e6;
    endcase
  endfunction

  real  vdd, vss, rfp, rfn, lop, lon;
  logic en, pd;
  real  ifp, ifn, idd;

  petfold dut (
    .vdd(vdd), .vss(vss), .rfp(rfp), .rfn(rfn), .lop(lop), .lon(lon),
    .en(en), .pd(pd), .ifp(ifp), .ifn(ifn), .idd(idd)
  );

  // expected figures, read from the same file as the model but by this testbench's own reader
  real vdd_nominal, a1, a3, ulim, offset, vcm, v_standby, v_pd, idd_run, idd_standby, idd_pd;

  // stimulus
  int  step = 0;
  real emf_peak = 0.0;
  int  tones = 1;
  real rf_hz = FRF1;

  // window figures
  bit  measuring = 1'b0;
  int  samples;
  real line_cos [LINES];
  real line_sin [LINES];
  real amplitude [LINES];
  real difference_sum, common_sum, difference_first, difference_peak;
  real ifp_low, ifp_high, ifn_low, ifn_high, idd_low, idd_high;

  int errors = 0;
  int checks = 0;

  task automatic fail(string what);
    errors++;
    if (errors <= 50) $display("tb_petfold: FAIL at %.3f ns: %s", $realtime, what);
  endtask

  task automatic check(bit pass, string what);
    checks++;
    if (!pass) fail(what);
  endtask

  function automatic bit finite(real value);
    return value == value && value <= 1.0e300 && value >= -1.0e300;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // available amplitude of one tone, from 100 ohm differential
  function automatic real peak_of_dbm(real dbm);
    return $sqrt(200.0 * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real dbm_of_peak(real peak);
    return 10.0 * $log10(peak * peak / 200.0 / 1e-3);
  endfunction

  task automatic read_expected(string file);
    int fd, found;
    string line, name, value;
    logic [8*1024-1:0] buffer;
    real number;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "tb_petfold: cannot open %s", file);
    found = 0;
    buffer = '0;
    while ($fgets(buffer, fd) != 0) begin
      line = string'(buffer);
      buffer = '0;
      name = "";
      value = "";
      void'($sscanf(line, "%s %s", name, value));
      if (name != "" && name[0] != "#") begin
        void'($sscanf(value, "%f", number));
        found++;
        if (name == "vdd") vdd_nominal = number;
        else if (name == "a1") a1 = number;
        else if (name == "a3") a3 = number;
        else if (name == "ulim") ulim = number;
        else if (name == "offset") offset = number;
        else if (name == "vcm") vcm = number;
        else if (name == "v_standby") v_standby = number;
        else if (name == "v_pd") v_pd = number;
        else if (name == "idd_run") idd_run = number;
        else if (name == "idd_standby") idd_standby = number;
        else if (name == "idd_pd") idd_pd = number;
        else found--;
      end
    end
    $fclose(fd);
    if (found != 11) $fatal(1, "tb_petfold: %s gives %0d of the 11 numeric parameters", file, found);
  endtask

  // every sample
  task automatic sample();
    // the message is formatted only on a failure, because this runs on every sample
    checks += 2;
    if (!(finite(ifp) && finite(ifn) && finite(idd)))
      fail($sformatf("non-finite output ifp %g ifn %g idd %g", ifp, ifn, idd));
    if ($isunknown(dut.mode)) fail("the model's mode is unknown");
    if (measuring) measure();
  endtask

  task automatic measure();
    real difference, time_s, phase;
    difference = ifp - ifn;
    time_s = step * STEP_NS * 1e-9;
    for (int line = 0; line < LINES; line++) begin
      phase = 2.0 * PI * line_hz(line) * time_s;
      line_cos[line] += difference * $cos(phase);
      line_sin[line] += difference * $sin(phase);
    end
    if (samples == 0) begin
      difference_first = difference;
      difference_peak = difference;
      ifp_low = ifp;
      ifp_high = ifp;
      ifn_low = ifn;
      ifn_high = ifn;
      idd_low = idd;
      idd_high = idd;
    end
    samples++;
    difference_sum += difference;
    common_sum += (ifp + ifn) / 2.0;
    if (magnitude(difference) > magnitude(difference_peak)) difference_peak = difference;
    if (ifp < ifp_low) ifp_low = ifp;
    if (ifp > ifp_high) ifp_high = ifp;
    if (ifn < ifn_low) ifn_low = ifn;
    if (ifn > ifn_high) ifn_high = ifn;
    if (idd < idd_low) idd_low = idd;
    if (idd > idd_high) idd_high = idd;
  endtask

  // new inputs at each step, outputs read half a step later
  task automatic tick();
    real time_s, emf;
    time_s = step * STEP_NS * 1e-9;
    emf = emf_peak * $sin(2.0 * PI * rf_hz * time_s);
    if (tones == 2) emf += emf_peak * $sin(2.0 * PI * FRF2 * time_s);
    rfp = emf / 2.0;
    rfn = -emf / 2.0;
    lop = LO_PEAK * $sin(2.0 * PI * FLO * time_s);
    lon = -lop;
    /* verilator lint_off ZERODLY */
    // both delays are at least half a step, never zero
    #((step + 0.5) * STEP_NS - $realtime);
    sample();
    #((step + 1.0) * STEP_NS - $realtime);
    /* verilator lint_on ZERODLY */
    step++;
  endtask

  task automatic run(real settle_ns, real window_ns);
    repeat ($rtoi(settle_ns / STEP_NS + 0.5)) tick();
    measuring = 1'b1;
    samples = 0;
    difference_sum = 0.0;
    common_sum = 0.0;
    for (int line = 0; line < LINES; line++) begin
      line_cos[line] = 0.0;
      line_sin[line] = 0.0;
    end
    repeat ($rtoi(window_ns / STEP_NS + 0.5)) tick();
    measuring = 1'b0;

    // exact-window dft, so every line with whole periods in the window is rejected
    for (int line = 0; line < LINES; line++)
      amplitude[line] = 2.0 / samples * $sqrt(line_cos[line] ** 2 + line_sin[line] ** 2);
  endtask

  task automatic check_near_db(real measured, real expected, real tolerance_db, string what);
    real error_db;
    error_db = measured > 0.0 && expected != 0.0 ? db(measured / magnitude(expected)) : 1.0e9;
    $display("tb_petfold: %s %.6g mV, expected %.6g mV, %.4f dB", what, measured * 1e3,
             magnitude(expected) * 1e3, error_db);
    check(magnitude(error_db) <= tolerance_db, $sformatf("%s is %.4f dB off, beyond %.2f dB", what,
          error_db, tolerance_db));
  endtask

  task automatic check_levels(real level, real current, string what);
    check(ifp_low == level && ifp_high == level && ifn_low == level && ifn_high == level,
          $sformatf("%s: outputs between %.9g and %.9g V, expected %.9g V", what,
                    ifp_low < ifn_low ? ifp_low : ifn_low, ifp_high > ifn_high ? ifp_high : ifn_high,
                    level));
    check(idd_low == current && idd_high == current,
          $sformatf("%s: idd between %g and %g A, expected %g A", what, idd_low, idd_high, current));
    $display("tb_petfold: %s outputs %.6g V, idd %.6g A over %0d samples", what, ifp_high, idd_high,
             samples);
  endtask

  task automatic check_dc(string what);
    real mean_offset, mean_common;
    mean_offset = difference_sum / samples;
    mean_common = common_sum / samples - vss;
    $display("tb_petfold: %s offset %.6g mV, common mode %.6g V", what, mean_offset * 1e3, mean_common);
    check(magnitude(mean_offset - offset) <= 1e-6, $sformatf("%s: offset %g V, expected %g V", what,
          mean_offset, offset));
    check(magnitude(mean_common - vcm) <= 1e-6, $sformatf("%s: common mode %g V, expected %g V", what,
          mean_common, vcm));
  endtask

  task automatic one_tone(real peak, string what);
    emf_peak = peak;
    tones = 1;
    run(30.0, 100.0);
    check_near_db(amplitude[0], a1 * peak + 0.75 * a3 * peak ** 3, 0.05,
                  $sformatf("%s, one tone at %.2f dBm:", what, dbm_of_peak(peak)));
    check_dc(what);
    check(idd_low == idd_run && idd_high == idd_run, $sformatf("%s: idd is not idd_run", what));
  endtask

  task automatic set_mode(logic enable, logic power_down);
    en = enable;
    pd = power_down;
  endtask

  initial begin
    real low_peak, high_peak, pair_peak, limit;

    // power-down from time zero
    wait (dut.loaded);
    read_expected(dut.parameter_file);
    vss = 0.0;
    vdd = vdd_nominal;
    rfp = 0.0;
    rfn = 0.0;
    lop = 0.0;
    lon = 0.0;
    en = 1'b1;
    pd = 1'b1;
    #(STEP_NS / 2.0);
    check(ifp == v_pd && ifn == v_pd && idd == idd_pd,
          $sformatf("at time zero with PD high: ifp %g ifn %g idd %g", ifp, ifn, idd));
    #(STEP_NS / 2.0);
    step = 1;

    // levels
    low_peak = ulim / 30.0;
    high_peak = ulim / 3.0;
    pair_peak = ulim / 6.0;

    emf_peak = high_peak;
    run(0.0, 20.0);
    check_levels(v_pd, idd_pd, "PD high from time zero");

    // offset and common mode with the rf silent
    set_mode(1'b1, 1'b0);
    emf_peak = 0.0;
    run(0.0, 20.0);
    check(difference_peak == difference_first && magnitude(difference_first - offset) <= 1e-12,
          $sformatf("silent rf: ifp - ifn moves or is not the offset (%g V)", difference_first));
    check_dc("silent rf");

    // conversion
    one_tone(low_peak, "low level");
    one_tone(high_peak, "high level");

    emf_peak = pair_peak;
    tones = 2;
    run(30.0, 200.0);
    check_near_db(amplitude[0], a1 * pair_peak + 2.25 * a3 * pair_peak ** 3, 0.05,
                  $sformatf("two tones at %.2f dBm, first tone:", dbm_of_peak(pair_peak)));
    check_near_db(amplitude[1], a1 * pair_peak + 2.25 * a3 * pair_peak ** 3, 0.05, "second tone:");
    check_near_db(amplitude[2], 0.75 * a3 * pair_peak ** 3, 0.2, "IM3 at 2 f1 - f2:");
    check_near_db(amplitude[3], 0.75 * a3 * pair_peak ** 3, 0.2, "IM3 at 2 f2 - f1:");
    $display("tb_petfold: IIP3 of the parameters %.3f dBm", dbm_of_peak($sqrt(4.0 / 3.0 * magnitude(a1 / a3))));

    // the widest IF
    rf_hz = FRF_WIDE;
    emf_peak = low_peak;
    tones = 1;
    run(30.0, 100.0);
    check_near_db(amplitude[4], a1 * low_peak + 0.75 * a3 * low_peak ** 3, 0.05,
                  $sformatf("50 MHz IF at %.2f dBm:", dbm_of_peak(low_peak)));
    rf_hz = FRF1;

    // limit
    emf_peak = 10.0 * ulim;
    tones = 1;
    run(30.0, 100.0);
    limit = magnitude(a1 * ulim + a3 * ulim ** 3);
    $display("tb_petfold: limit peak %.6g mV, bound %.6g mV", magnitude(difference_peak) * 1e3,
             (limit + magnitude(offset)) * 1e3);
    check(magnitude(difference_peak) <= limit + magnitude(offset) + 1e-12, "the output peak exceeds the limit");
    check(magnitude(difference_peak) >= limit - magnitude(offset) - 1e-12, "the output never reaches the limit");

    // modes, with the high level running
    emf_peak = high_peak;
    set_mode(1'b0, 1'b0);
    run(0.0, 20.0);
    check_levels(v_standby, idd_standby, "EN low, PD low");
    set_mode(1'b0, 1'b1);
    run(0.0, 20.0);
    check_levels(v_pd, idd_pd, "EN low, PD high");
    set_mode(1'b1, 1'b0);
    run(0.0, STEP_NS);
    check(magnitude(difference_first - offset) <= 1e-12, "the filter does not restart at zero");
    one_tone(high_peak, "EN high, PD low");
    set_mode(1'b1, 1'b1);
    run(0.0, 20.0);
    check_levels(v_pd, idd_pd, "EN high, PD high");
    set_mode(1'b1, 1'b0);
    one_tone(high_peak, "back to normal");

`ifndef VERILATOR
    // unknown controls, which only a four-state simulator can hold
    set_mode(1'bx, 1'b0);
    run(0.0, 20.0);
    check_levels(v_pd, idd_pd, "EN unknown");
    set_mode(1'b1, 1'bz);
    run(0.0, 20.0);
    check_levels(v_pd, idd_pd, "PD floating");
    set_mode(1'b1, 1'b0);
    one_tone(high_peak, "normal after unknown controls");
`endif

    // supply
    vdd = 0.45 * vdd_nominal;
    run(0.0, 20.0);
    check_levels(0.0, 0.0, "supply below half");
    vss = 0.1;
    vdd = vdd_nominal + 0.1;
    emf_peak = 0.0;
    run(0.0, 20.0);
    check_dc("vss at 0.1 V");

    if (errors != 0) $fatal(1, "tb_petfold: %0d of %0d checks failed", errors, checks);
    $display("tb_petfold: PASS, %0d checks, corner %s, %s", checks, dut.corner, dut.parameter_file);
    $finish;
  end
endmodule
