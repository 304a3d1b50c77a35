`timescale 1ns/1fs

module needlepump #(
  parameter int MAX_POINTS = 128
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

  // half of the 1 fs time step, in ns
  localparam real HALF_STEP = 0.5e-6;

  // tables
  real width;
  real ref_blind;
  real fb_blind;

  int  static_count;
  real static_v [MAX_POINTS];
  real static_up [MAX_POINTS];
  real static_dn [MAX_POINTS];

  int  in_phase_count;
  real in_phase_v [MAX_POINTS];
  real in_phase_q0 [MAX_POINTS];

  // The step table holds the point (0, 0) between its negative and positive
  // steps, so every row has step_count + 1 columns.
  int  step_rows;
  int  step_count;
  real step_v [MAX_POINTS];
  real step_d [MAX_POINTS + 1];
  real step_dq [MAX_POINTS * (MAX_POINTS + 1)];

  int  wake_rows;
  int  wake_cycles;
  real wake_v [MAX_POINTS];
  real wake_dq [MAX_POINTS * MAX_POINTS];

  // pfd state
  logic ref_seen;
  logic fb_seen;
  real  ref_time;
  real  fb_time;
  real  ref_blind_until = -1.0;
  real  fb_blind_until = -1.0;
  int   pair_number = 0;

  // pairs completed since EN rose, held past the wake table; a run that
  // starts with EN high starts settled, as a transient from an operating
  // point does
  int   completed = MAX_POINTS + 1;

  // reset timer
  int   armed = 0;
  int   served = 0;
  int   expired = 0;
  real  reset_at = 0.0;

  // charge
  real  last_time = 0.0;
  real  charge = 0.0;
  real  charge_at_ref = 0.0;
  real  charge_at_pair = 0.0;
  real  voltage;

  initial begin
    iout = 0.0;
    qimpulse = 0.0;
    qcycle = 0.0;
    up = 1'b0;
    dn = 1'b0;
    load_tables();

    // Icarus runs no process at time 0 for an EN that starts low, so the
    // start is sampled here.
    if (EN === 1'b0) completed = 0;
  end

  // interpolation

  function automatic real blend(input real x, input real x0, input real x1,
                                input real y0, input real y1);
    real fraction;
    fraction = (x - x0) / (x1 - x0);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return y0 + (y1 - y0) * fraction;
  endfunction

  function automatic int static_segment(input real v);
    int k;
    k = 0;
    while (k < static_count - 2 && static_v[k + 1] < v) k++;
    return k;
  endfunction

  function automatic real up_current(input real v);
    int k;
    k = static_segment(v);
    return blend(v, static_v[k], static_v[k + 1], static_up[k], static_up[k + 1]);
  endfunction

  function automatic real down_current(input real v);
    int k;
    k = static_segment(v);
    return blend(v, static_v[k], static_v[k + 1], static_dn[k], static_dn[k + 1]);
  endfunction

  function automatic real in_phase_charge(input real v);
    int k;
    k = 0;
    while (k < in_phase_count - 2 && in_phase_v[k + 1] < v) k++;
    return blend(v, in_phase_v[k], in_phase_v[k + 1], in_phase_q0[k], in_phase_q0[k + 1]);
  endfunction

  function automatic real row_step_charge(input int row, input real d);
    int j;
    int base;
    j = 0;
    while (j < step_count - 1 && step_d[j + 1] < d) j++;
    base = row * (MAX_POINTS + 1);
    return blend(d, step_d[j], step_d[j + 1], step_dq[base + j], step_dq[base + j + 1]);
  endfunction

  function automatic real table_step_charge(input real d, input real v);
    int k;
    k = 0;
    while (k < step_rows - 2 && step_v[k + 1] < v) k++;
    return blend(v, step_v[k], step_v[k + 1],
                 row_step_charge(k, d), row_step_charge(k + 1, d));
  endfunction

  // excess charge of a step of d seconds over q0
  function automatic real step_charge(input real d, input real v);
    real shortest;
    real longest;
    shortest = step_d[0];
    longest = step_d[step_count];
    if (d > longest)
      return table_step_charge(longest, v) + up_current(v) * (d - longest);
    if (d < shortest)
      return table_step_charge(shortest, v) + down_current(v) * (d - shortest);
    return table_step_charge(d, v);
  endfunction

  // excess charge of the k-th pair after EN rose, from 1
  function automatic real wake_charge(input int k, input real v);
    int row;
    int base;
    if (k < 1 || k > wake_cycles) return 0.0;
    if (wake_rows == 1) return wake_dq[k - 1];
    row = 0;
    while (row < wake_rows - 2 && wake_v[row + 1] < v) row++;
    base = row * MAX_POINTS + k - 1;
    return blend(v, wake_v[row], wake_v[row + 1], wake_dq[base], wake_dq[base + MAX_POINTS]);
  endfunction

  function automatic real pair_charge(input real d, input real v, input int k);
    return in_phase_charge(v) + step_charge(d, v) + wake_charge(k, v);
  endfunction

  // table file
  string tables_path;
  int    tables_fd;

  // Entries are read as whole words, so a word such as "1.5x" is refused
  // rather than read as 1.5 with the rest left to the next entry.
  function automatic bit is_number(input string word);
    int k;
    int digits;
    k = 0;
    digits = 0;
    if (k < word.len() && (word[k] == "+" || word[k] == "-")) k++;
    while (k < word.len() && word[k] >= "0" && word[k] <= "9") begin
      k++;
      digits++;
    end
    if (k < word.len() && word[k] == ".") k++;
    while (k < word.len() && word[k] >= "0" && word[k] <= "9") begin
      k++;
      digits++;
    end
    if (digits == 0) return 1'b0;

    // exponent
    if (k < word.len() && (word[k] == "e" || word[k] == "E")) begin
      k++;
      if (k < word.len() && (word[k] == "+" || word[k] == "-")) k++;
      digits = 0;
      while (k < word.len() && word[k] >= "0" && word[k] <= "9") begin
        k++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return k == word.len();
  endfunction

  function automatic real next_number(input string what);
    string word;
    real value;
    if ($fscanf(tables_fd, "%s", word) != 1 || !is_number(word))
      $fatal(1, "needlepump: %s: %s is missing or not a number", tables_path, what);
    void'($sscanf(word, "%e", value));
    if (value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "needlepump: %s: %s is not finite", tables_path, what);
    return value;
  endfunction

  function automatic int next_count(input string what, input int lowest);
    real value;
    value = next_number(what);
    if (value != $floor(value) || value < lowest || value > MAX_POINTS)
      $fatal(1, "needlepump: %s: %s = %g, must be a whole number from %0d to %0d",
             tables_path, what, value, lowest, MAX_POINTS);
    return int'(value);
  endfunction

  // Times are rounded to the 1 fs time precision, so a reset or the end of
  // a blind window falls on a step that a wait can reach.
  function automatic real next_time(input string what);
    return $floor(next_number(what) * 1.0e15 + 0.5) * 1.0e-15;
  endfunction

  function automatic real next_voltage(input string section, input int row, input real below);
    real v;
    v = next_number($sformatf("%s row %0d: v", section, row + 1));
    if (row > 0 && v <= below)
      $fatal(1, "needlepump: %s: %s row %0d: v = %g is not above row %0d (v = %g)",
             tables_path, section, row + 1, v, row, below);
    return v;
  endfunction

  function automatic string row_name(input string section, input int row, input real v);
    return $sformatf("%s row %0d (v = %g)", section, row + 1, v);
  endfunction

  task automatic load_tables();
    int  negative;
    int  column;
    string extra;

    if (!$value$plusargs("tables=%s", tables_path))
      $fatal(1, "needlepump: no +tables=PATH");
    tables_fd = $fopen(tables_path, "r");
    if (tables_fd == 0)
      $fatal(1, "needlepump: cannot open %s", tables_path);

    // reset pulse and blind windows
    width = next_time("W");
    if (width <= 0.0)
      $fatal(1, "needlepump: %s: W = %g s, must be positive", tables_path, width);
    ref_blind = next_time("BREF");
    if (ref_blind < 0.0)
      $fatal(1, "needlepump: %s: BREF = %g s, must not be negative", tables_path, ref_blind);
    fb_blind = next_time("BFB");
    if (fb_blind < 0.0)
      $fatal(1, "needlepump: %s: BFB = %g s, must not be negative", tables_path, fb_blind);

    // static currents
    static_count = next_count("NI", 2);
    for (int k = 0; k < static_count; k++) begin
      static_v[k] = next_voltage("static table", k, k > 0 ? static_v[k - 1] : 0.0);
      static_up[k] = next_number({row_name("static table", k, static_v[k]), ": iup"});
      static_dn[k] = next_number({row_name("static table", k, static_v[k]), ": idn"});
    end

    // in-phase charge
    in_phase_count = next_count("NQ", 2);
    for (int k = 0; k < in_phase_count; k++) begin
      in_phase_v[k] = next_voltage("in-phase table", k, k > 0 ? in_phase_v[k - 1] : 0.0);
      in_phase_q0[k] = next_number({row_name("in-phase table", k, in_phase_v[k]), ": q0"});
    end

    // phase steps, with 0 placed after the negative ones
    step_rows = next_count("NS", 2);
    step_count = next_count("ND", 2);
    negative = 0;
    for (int j = 0; j < step_count; j++) begin
      step_d[j] = next_number($sformatf("phase step d_%0d", j + 1));
      if (step_d[j] == 0.0)
        $fatal(1, "needlepump: %s: phase step d_%0d is zero", tables_path, j + 1);
      if (j > 0 && step_d[j] <= step_d[j - 1])
        $fatal(1, "needlepump: %s: phase step d_%0d = %g is not above d_%0d = %g",
               tables_path, j + 1, step_d[j], j, step_d[j - 1]);
      if (step_d[j] < 0.0) negative++;
    end
    if (negative == 0 || negative == step_count)
      $fatal(1, "needlepump: %s: phase steps need a negative and a positive step",
             tables_path);
    for (int j = step_count; j > negative; j--) step_d[j] = step_d[j - 1];
    step_d[negative] = 0.0;

    // step charge
    for (int k = 0; k < step_rows; k++) begin
      step_v[k] = next_voltage("step table", k, k > 0 ? step_v[k - 1] : 0.0);
      for (int j = 0; j < step_count; j++) begin
        column = j + (j >= negative ? 1 : 0);
        step_dq[k * (MAX_POINTS + 1) + column] =
          next_number($sformatf("%s: dq_%0d", row_name("step table", k, step_v[k]), j + 1));
      end
      step_dq[k * (MAX_POINTS + 1) + negative] = 0.0;
    end

    // wake after EN
    wake_rows = next_count("NE", 0);
    wake_cycles = next_count("NK", 0);
    if ((wake_rows == 0) != (wake_cycles == 0))
      $fatal(1, "needlepump: %s: NE = %0d and NK = %0d, must both be 0 or both from 1 to %0d",
             tables_path, wake_rows, wake_cycles, MAX_POINTS);
    for (int k = 0; k < wake_rows; k++) begin
      wake_v[k] = next_voltage("wake table", k, k > 0 ? wake_v[k - 1] : 0.0);
      for (int j = 0; j < wake_cycles; j++)
        wake_dq[k * MAX_POINTS + j] =
          next_number($sformatf("%s: w_%0d", row_name("wake table", k, wake_v[k]), j + 1));
    end

    // only blanks may follow the wake table
    if ($fscanf(tables_fd, "%s", extra) == 1 || !$feof(tables_fd))
      $fatal(1, "needlepump: %s: text after the wake table", tables_path);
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

  // reset: the impulse completes the charge of the pair
  task automatic finish_pair();
    real impulse;
    impulse = pair_charge((fb_time - ref_time) * 1.0e-9, voltage, pair_number)
              - (charge - charge_at_pair);
    charge = charge + impulse;
    qimpulse = qimpulse + impulse;
    up = 1'b0;
    dn = 1'b0;
  endtask

  // pfd and pump
  always @(REF or FB or EN or expired) begin
    logic ref_rose;
    logic fb_rose;
    logic ref_taken;
    logic fb_taken;
    real now;

    ref_rose = REF === 1'b1 && ref_seen !== 1'b1;
    fb_rose = FB === 1'b1 && fb_seen !== 1'b1;
    ref_seen = REF;
    fb_seen = FB;

    // $realtime is copied to a real before any product, because Verilator
    // 5.046 truncates it to an integer there.
    now = $realtime;
    charge = charge + iout * (now - last_time) * 1.0e-9;
    last_time = now;
    voltage = vout;

    // A reset due now is made before the edges of this time step, so an edge
    // that coincides with it is judged against the cleared flags in either
    // simulator.
    if (EN === 1'b1 && up && dn && now >= reset_at - HALF_STEP)
      finish_pair();

    if (ref_rose) begin
      qcycle = charge - charge_at_ref;
      charge_at_ref = charge;
    end

    if (EN !== 1'b1) begin
      up = 1'b0;
      dn = 1'b0;
      if (EN === 1'b0) completed = 0;
    end else begin
      ref_taken = ref_rose && !up && now >= ref_blind_until - HALF_STEP;
      fb_taken = fb_rose && !dn && now >= fb_blind_until - HALF_STEP;

      // first edge of a pair
      if ((ref_taken || fb_taken) && !up && !dn)
        charge_at_pair = charge;
      if (ref_taken) begin
        up = 1'b1;
        ref_time = now;
      end
      if (fb_taken) begin
        dn = 1'b1;
        fb_time = now;
      end

      // second edge
      if ((ref_taken || fb_taken) && up && dn) begin
        if (completed <= MAX_POINTS) completed++;
        pair_number = completed;
        ref_blind_until = now + ref_blind * 1.0e9;
        fb_blind_until = now + fb_blind * 1.0e9;
        reset_at = now + width * 1.0e9;
        armed = armed + 1;
      end
    end

    iout = (up ? up_current(voltage) : 0.0) - (dn ? down_current(voltage) : 0.0);
  end

endmodule
