// the driver is named for its role beside the model, not for its module
/* verilator lint_off DECLFILENAME */
module petfold_drive;
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;

  real  vdd, vss, rfp, rfn, lop, lon;
  logic en, pd;
  real  ifp, ifn, idd;

  petfold #(.PARAMS("")) dut (
    .vdd(vdd), .vss(vss), .rfp(rfp), .rfn(rfn), .lop(lop), .lon(lon),
    .en(en), .pd(pd), .ifp(ifp), .ifn(ifn), .idd(idd)
  );

  string params, record;
  real   prf_dbm = -40.0;
  int    tones = 1;
  real   frf1 = 2.51e9;
  real   frf2 = 2.515e9;
  real   flo = 2.5e9;
  real   loamp = 1.0;
  real   start_ns = 99.0;
  real   stop_ns = 200.0;
  real   step_ps = 5.0;
  int    enable = 1;
  int    power_down = 0;
  real   supply;

  initial begin
    int fd, first, last, rows;
    real step_ns, vemf, time_s, emfp;

    // plusargs
    if (!$value$plusargs("params=%s", params)) $fatal(1, "petfold_drive: +params=FILE is required");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "petfold_drive: +record=FILE is required");
    void'($value$plusargs("prf_dbm=%f", prf_dbm));
    void'($value$plusargs("tones=%d", tones));
    void'($value$plusargs("frf1=%f", frf1));
    void'($value$plusargs("frf2=%f", frf2));
    void'($value$plusargs("flo=%f", flo));
    void'($value$plusargs("loamp=%f", loamp));
    void'($value$plusargs("start_ns=%f", start_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("en=%d", enable));
    void'($value$plusargs("pd=%d", power_down));
    if (tones != 1 && tones != 2) $fatal(1, "petfold_drive: +tones must be 1 or 2, not %0d", tones);
    if (enable != 0 && enable != 1) $fatal(1, "petfold_drive: +en must be 0 or 1");
    if (power_down != 0 && power_down != 1) $fatal(1, "petfold_drive: +pd must be 0 or 1");
    if (step_ps <= 0.0 || start_ns < 0.0 || stop_ns <= start_ns)
      $fatal(1, "petfold_drive: needs step_ps > 0 and 0 <= start_ns < stop_ns");

    // model and record
    dut.parameter_file = params;
    wait (dut.loaded);
    supply = dut.vdd_nominal;
    void'($value$plusargs("vdd=%f", supply));
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "petfold_drive: cannot write %s", record);
    $fwrite(fd, "time ifp ifn emfp emfn\n");

    // emf amplitude of each half for prf_dbm available from 100 ohm differential
    vemf = $sqrt(200.0 * 1e-3 * 10.0 ** (prf_dbm / 10.0));
    step_ns = step_ps * 1e-3;
    first = $rtoi($ceil(start_ns / step_ns - 1e-6));
    last = $rtoi($floor(stop_ns / step_ns + 1e-6));

    vss = 0.0;
    vdd = supply;
    en = enable[0];
    pd = power_down[0];
    rows = 0;
    for (int step = 0; step <= last; step++) begin
      time_s = step * step_ns * 1e-9;
      emfp = vemf * $sin(2.0 * PI * frf1 * time_s);
      if (tones == 2) emfp += vemf * $sin(2.0 * PI * frf2 * time_s);
      rfp = emfp / 2.0;
      rfn = -emfp / 2.0;
      lop = 0.3 * loamp * $sin(2.0 * PI * flo * time_s);
      lon = -lop;

      // the outputs are read half a step later, once the model has taken the new inputs. both
      // delays are at least half a step, never zero.
      /* verilator lint_off ZERODLY */
      #((step + 0.5) * step_ns - $realtime);
      if (step >= first) begin
        $fwrite(fd, "%.12e %.12e %.12e %.12e %.12e\n", time_s, ifp, ifn, emfp, -emfp);
        rows++;
      end
      #((step + 1.0) * step_ns - $realtime);
      /* verilator lint_on ZERODLY */
    end
    $fclose(fd);
    $display("petfold_drive: %0d rows in %s, corner %s, %.2f dBm, %0d tone(s), idd %.4g mA", rows,
             record, dut.corner, prf_dbm, tones, idd * 1e3);
    $finish;
  end
endmodule
