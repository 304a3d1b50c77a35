`timescale 1ns/1fs

module needlepump #(
  parameter int MAX_POINTS = 64
) (
  input  logic REF,
  input  logic FB,
  input  logic EN,
  input  real  vout,
  output real  iout,
  output real  qimpulse,
  output real  qcycle,
  output logic up,
  output logic dn
);

  // tables
  real width;
  int  current_count;
  int  charge_count;
  real current_v [MAX_POINTS];
  real current_up [MAX_POINTS];
  real current_dn [MAX_POINTS];
  real charge_v [MAX_POINTS];
  real charge_q0 [MAX_POINTS];

  // pfd and charge state
  logic ref_seen;
  logic fb_seen;
  int   armed;
  int   served;
  int   expired;
  real  reset_at;
  real  last_time;
  real  charge;
  real  charge_at_ref;
  real  voltage;
  real  residual;

  initial begin
    iout = 0.0;
    qimpulse = 0.0;
    qcycle = 0.0;
    up = 1'b0;
    dn = 1'b0;
    load_tables();
  end

  function automatic real lerp(input real v, input real v0, input real v1,
                               input real y0, input real y1);
    return y0 + (y1 - y0) * (v - v0) / (v1 - v0);
  endfunction

  function automatic real up_current(input real v);
    int k;
    if (v <= current_v[0]) return current_up[0];
    if (v >= current_v[current_count - 1]) return current_up[current_count - 1];
    k = 1;
    while (current_v[k] < v) k++;
    return lerp(v, current_v[k - 1], current_v[k], current_up[k - 1], current_up[k]);
  endfunction

  function automatic real down_current(input real v);
    int k;
    if (v <= current_v[0]) return current_dn[0];
    if (v >= current_v[current_count - 1]) return current_dn[current_count - 1];
    k = 1;
    while (current_v[k] < v) k++;
    return lerp(v, current_v[k - 1], current_v[k], current_dn[k - 1], current_dn[k]);
  endfunction

  function automatic real in_phase_charge(input real v);
    int k;
    if (v <= charge_v[0]) return charge_q0[0];
    if (v >= charge_v[charge_count - 1]) return charge_q0[charge_count - 1];
    k = 1;
    while (charge_v[k] < v) k++;
    return lerp(v, charge_v[k - 1], charge_v[k], charge_q0[k - 1], charge_q0[k]);
  endfunction

  // table file
  string tables_path;
  int    tables_fd;

  function automatic real next_number(input string what);
    real value;
    if ($fscanf(tables_fd, "%e", value) != 1)
      $fatal(1, "needlepump: %s: %s is missing or not a number", tables_path, what);
    if (value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "needlepump: %s: %s is not finite", tables_path, what);
    return value;
  endfunction

  function automatic int next_count(input string what);
    real value;
    value = next_number(what);
    if (value != $floor(value) || value < 2.0 || value > MAX_POINTS)
      $fatal(1, "needlepump: %s: %s = %g, must be a whole number from 2 to %0d",
             tables_path, what, value, MAX_POINTS);
    return int'(value);
  endfunction

  task automatic load_tables();
    real extra;

    if (!$value$plusargs("tables=%s", tables_path))
      $fatal(1, "needlepump: no +tables=PATH");
    tables_fd = $fopen(tables_path, "r");
    if (tables_fd == 0)
      $fatal(1, "needlepump: cannot open %s", tables_path);

    // W is rounded to the 1 fs time precision, so the impulse cancels the
    // charge of the overlap exactly
    width = $floor(next_number("W") * 1.0e15 + 0.5) * 1.0e-15;
    if (width <= 0.0)
      $fatal(1, "needlepump: %s: W = %g s, must be positive", tables_path, width);

    current_count = next_count("NI");
    for (int k = 0; k < current_count; k++) begin
      current_v[k] = next_number("v");
      current_up[k] = next_number("iup");
      current_dn[k] = next_number("idn");
      if (current_up[k] <= 0.0 || current_dn[k] <= 0.0)
        $fatal(1, "needlepump: %s: currents at %g V must be positive", tables_path, current_v[k]);
      if (k > 0 && current_v[k] <= current_v[k - 1])
        $fatal(1, "needlepump: %s: current table v not ascending at %g V",
               tables_path, current_v[k]);
    end

    charge_count = next_count("NQ");
    for (int k = 0; k < charge_count; k++) begin
      charge_v[k] = next_number("v");
      charge_q0[k] = next_number("q0");
      if (k > 0 && charge_v[k] <= charge_v[k - 1])
        $fatal(1, "needlepump: %s: charge table v not ascending at %g V",
               tables_path, charge_v[k]);
    end

    // only blanks may follow the charge table
    if ($fscanf(tables_fd, "%e", extra) == 1 || !$feof(tables_fd))
      $fatal(1, "needlepump: %s: text after the charge table", tables_path);
    $fclose(tables_fd);
  endtask

  // reset timer
  // One arming is served at a time. An arming made while the timer waits is
  // picked up afterwards from its own reset_at, so none is lost.
  always begin
    wait (armed != served);
    served = armed;
    if (reset_at > $realtime) #(reset_at - $realtime);
    expired = served;
  end

  // pfd and pump
  always @(REF or FB or EN or expired) begin
    logic ref_rose;
    logic fb_rose;
    logic overlap;
    real now;

    ref_rose = REF === 1'b1 && ref_seen !== 1'b1;
    fb_rose = FB === 1'b1 && fb_seen !== 1'b1;
    ref_seen = REF;
    fb_seen = FB;
    overlap = up && dn;

    // $realtime is copied to a real before any product, because Verilator
    // 5.046 truncates it to an integer there.
    now = $realtime;
    charge = charge + iout * (now - last_time) * 1.0e-9;
    last_time = now;
    voltage = vout;

    if (ref_rose) begin
      qcycle = charge - charge_at_ref;
      charge_at_ref = charge;
    end

    if (EN !== 1'b1) begin
      up = 1'b0;
      dn = 1'b0;
    end else begin
      if (ref_rose) up = 1'b1;
      if (fb_rose) dn = 1'b1;

      if (up && dn && !overlap) begin
        reset_at = now + width * 1.0e9;
        armed = armed + 1;
      end else if (up && dn && expired == armed) begin
        residual = in_phase_charge(voltage)
                   - (up_current(voltage) - down_current(voltage)) * width;
        charge = charge + residual;
        qimpulse = qimpulse + residual;
        up = 1'b0;
        dn = 1'b0;
      end
    end

    iout = (up ? up_current(voltage) : 0.0) - (dn ? down_current(voltage) : 0.0);
  end

endmodule
