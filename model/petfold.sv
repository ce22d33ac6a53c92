module petfold #(parameter string PARAMS = "model/params/tt.txt") (
  input  real  vdd, vss,
  input  real  rfp, rfn,
  input  real  lop, lon,
  input  logic en, pd,
  output real  ifp, ifn,
  output real  idd
);
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;

  // the converted rf is smoothed by a butterworth pair at 500 MHz, flat within 0.001 dB up to
  // 50 MHz and 40 dB down at twice the lo. two single poles at 250 MHz would droop 0.05 dB at 20 MHz.
  localparam real FILTER_HZ = 500e6;
  localparam real OMEGA = 2.0 * PI * FILTER_HZ;
  localparam real SIGMA = OMEGA * 0.70710678118654752;

  typedef enum logic [1:0] {UNPOWERED, POWER_DOWN, STANDBY, NORMAL} mode_t;

  // parameter file
  // a parent that sets PARAMS to "" names the file at time zero through parameter_file
  string parameter_file = PARAMS;
  bit    loaded = 1'b0;
  string corner;
  real   vdd_nominal, a1, a3, ulim, offset, vcm, v_standby, v_pd, idd_run, idd_standby, idd_pd;

  // state
  mode_t mode = UNPOWERED;
  bit    control_unknown = 1'b0;
  real   last_time = 0.0;
  real   drive = 0.0;
  real   converted = 0.0;
  real   converted_slope = 0.0;

  localparam int PARAMETER_COUNT = 12;

  function automatic string parameter_name(int index);
    case (index)
      0: return "corner";
      1: return "vdd";
      2: return "a1";
      3: return "a3";
      4: return "ulim";
      5: return "offset";
      6: return "vcm";
      7: return "v_standby";
      8: return "v_pd";
      9: return "idd_run";
      10: return "idd_standby";
      11: return "idd_pd";
      default: return "";
    endcase
  endfunction

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETER_COUNT; index++)
      if (parameter_name(index) == name) return index;
    return -1;
  endfunction

  // tab and carriage return are given as codes because icarus reads "\r" as a plain r
  function automatic bit is_space(byte c);
    return c == " " || c == 8'h09 || c == 8'h0a || c == 8'h0d;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // words of a line, counted from 0, up to any comment
  function automatic string word(string line, int position);
    int i = 0;
    int found = 0;
    int first;
    while (i < line.len() && line[i] != "#") begin
      if (is_space(line[i])) begin
        i++;
      end else begin
        first = i;
        while (i < line.len() && !is_space(line[i]) && line[i] != "#") i++;
        if (found == position) return line.substr(first, i - 1);
        found++;
      end
    end
    return "";
  endfunction

  // decimal number with optional sign, fraction and exponent, nothing else
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task automatic read_parameters(string file);
    int fd;
    int line_number = 0;
    int index;
    string line, name, value;
    logic [8*1024-1:0] buffer;
    real number;
    bit [PARAMETER_COUNT-1:0] seen = '0;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "petfold: cannot open parameter file %s", file);

    // lines are read into a vector, because icarus 12 takes no string in $fgets
    buffer = '0;
    while ($fgets(buffer, fd) != 0) begin
      line = string'(buffer);
      buffer = '0;
      line_number++;
      name = word(line, 0);
      value = word(line, 1);
      if (name != "") begin
        if (value == "" || word(line, 2) != "")
          $fatal(1, "petfold: %s line %0d is not a name and a value", file, line_number);
        index = parameter_index(name);
        if (index < 0) $fatal(1, "petfold: %s line %0d names no parameter (%s)", file, line_number, name);
        if (seen[index]) $fatal(1, "petfold: %s line %0d repeats %s", file, line_number, name);
        seen[index] = 1'b1;
        if (index != 0 && (!is_number(value) || $sscanf(value, "%f", number) != 1))
          $fatal(1, "petfold: %s line %0d has no number for %s (%s)", file, line_number, name, value);
        case (index)
          0: corner = value;
          1: vdd_nominal = number;
          2: a1 = number;
          3: a3 = number;
          4: ulim = number;
          5: offset = number;
          6: vcm = number;
          7: v_standby = number;
          8: v_pd = number;
          9: idd_run = number;
          10: idd_standby = number;
          default: idd_pd = number;
        endcase
      end
    end
    $fclose(fd);

    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!seen[index]) $fatal(1, "petfold: %s lacks parameter %s", file, parameter_name(index));
    if (vdd_nominal <= 0.0 || ulim <= 0.0)
      $fatal(1, "petfold: %s needs a positive vdd and ulim", file);
  endtask

  // exact step of the filter over the time since the last update, with the drive held
  task automatic advance(real elapsed);
    real error, decay, cosine, sine;
    error = converted - drive;
    decay = $exp(-SIGMA * elapsed);
    cosine = $cos(SIGMA * elapsed);
    sine = $sin(SIGMA * elapsed);
    converted = drive + decay * (error * cosine + (converted_slope + SIGMA * error) / SIGMA * sine);
    converted_slope = decay * (converted_slope * cosine
                               - (SIGMA * converted_slope + OMEGA * OMEGA * error) / SIGMA * sine);
  endtask

  // a sampled lo that lands exactly on a zero crossing keeps a rounding residue of either sign,
  // which grows with the phase, so a difference under 1 uV is read as the crossing itself. a
  // 600 mV lo at 2.5 GHz spends under 1e-16 s inside that band.
  localparam real LO_CROSSING = 1e-6;

  function automatic real lo_sign();
    if (lop - lon > LO_CROSSING) return 1.0;
    if (lop - lon < -LO_CROSSING) return -1.0;
    return 0.0;
  endfunction

  // mode changes act at once. start-up is not modelled, because the generators and the
  // vlodc replica settle within 0.5 us on transistors.
  task automatic update();
    real now, limited, converted_if;
    bit unknown;
    mode_t next;

    // $realtime is copied before it is scaled, because verilator truncates it to whole
    // nanoseconds inside a product
    now = $realtime;
    now = now * 1e-9;

    // mode
    // $isunknown is applied to each pin alone, because icarus reports a concatenation of two
    // known bits as unknown
    unknown = $isunknown(en) || $isunknown(pd);
    if (vdd - vss < 0.5 * vdd_nominal) next = UNPOWERED;
    else if (pd === 1'b1 || unknown) next = POWER_DOWN;
    else if (en === 1'b0) next = STANDBY;
    else next = NORMAL;

    if (unknown && next != UNPOWERED && !control_unknown)
      $warning("petfold: EN or PD is unknown, read as power-down");
    control_unknown = unknown && next != UNPOWERED;

    if (next == NORMAL && mode != NORMAL) begin
      converted = 0.0;
      converted_slope = 0.0;
      last_time = now;
    end
    mode = next;

    // outputs
    case (mode)
      NORMAL: begin
        advance(now - last_time);
        limited = converted > ulim ? ulim : converted < -ulim ? -ulim : converted;
        converted_if = a1 * limited + a3 * limited * limited * limited;
        ifp = vss + vcm + (converted_if + offset) / 2.0;
        ifn = vss + vcm - (converted_if + offset) / 2.0;
        idd = idd_run;
        drive = PI / 2.0 * (rfp - rfn) * lo_sign();
      end
      STANDBY: begin
        ifp = vss + v_standby;
        ifn = vss + v_standby;
        idd = idd_standby;
      end
      POWER_DOWN: begin
        ifp = vss + v_pd;
        ifn = vss + v_pd;
        idd = idd_pd;
      end
      default: begin
        ifp = vss;
        ifn = vss;
        idd = 0.0;
      end
    endcase
    last_time = now;
  endtask

  initial begin
    string file;
    if ($value$plusargs("petfold_params=%s", file)) parameter_file = file;
    wait (parameter_file != "");
    read_parameters(parameter_file);
    loaded = 1'b1;
    forever begin
      update();
      @(vdd, vss, rfp, rfn, lop, lon, en, pd);
    end
  end
endmodule
