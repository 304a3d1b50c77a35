`timescale 1ns/1fs

module pull_tb;

  // times in ns, as in bench/top.spice
  localparam real PERIOD = 20.0;
  localparam real START = 5.0;
  localparam int  SETTLE = 5;
  localparam int  SLOW_CYCLES = 56;
  localparam int  FAST_CYCLES = 68;
  localparam real SLOW_PERIOD = PERIOD * 51.0 / 46.0;
  localparam real FAST_PERIOD = PERIOD * 51.0 / 56.0;
  localparam real SLOW_START = START + SETTLE * PERIOD;
  localparam real FAST_START = SLOW_START + SLOW_CYCLES * SLOW_PERIOD;
  localparam real STOP = FAST_START + FAST_CYCLES * FAST_PERIOD;
  localparam real WINDOW = 51.0 * PERIOD;
  localparam real SLOW_WINDOW = SLOW_START + 10.0 * SLOW_PERIOD - 2.0;
  localparam real FAST_WINDOW = FAST_START + 12.0 * FAST_PERIOD - 2.0;
  localparam int  FB_EDGES = 2 * (SETTLE + SLOW_CYCLES + FAST_CYCLES);
  localparam real EPSILON = 1.0e-7;

  // loop filter of netlist/lf.spice
  real c1 = 40.0e-12;
  real c2 = 4.0e-12;
  real r1 = 10.0e3;
  real vstart = 1.5;

  logic ref_clock = 1'b0;
  logic feedback = 1'b0;
  logic enable = 1'b1;
  real  vout = 1.5;
  real  iout;
  real  qimpulse;
  real  qcycle;
  logic up;
  logic dn;

  needlepump pump (
    .REF(ref_clock), .FB(feedback), .EN(enable), .vout(vout),
    .iout(iout), .qimpulse(qimpulse), .qcycle(qcycle), .up(up), .dn(dn)
  );

  // filter state, integrated as in model/loop.sv
  `include "filter.svh"

  // wake-up timer
  int  alarm_request = 0;
  int  alarm_served = 0;
  int  alarm_fired = 0;
  real alarm_at = 0.0;

  always begin
    wait (alarm_request != alarm_served);
    alarm_served = alarm_request;
    if (alarm_at > $realtime) #(alarm_at - $realtime);
    alarm_fired = alarm_served;
  end

  // Edge times are those of the pulse sources, rounded to the 1 fs grid so
  // that a wait always reaches them.
  function automatic real on_grid(input real t);
    return $floor(t * 1.0e6 + 0.5) * 1.0e-6;
  endfunction

  // rising and falling FB edges of the three pulse sources
  real fb_edge [FB_EDGES];
  int  fb_count = 0;

  task automatic place_fb(input real first, input real period, input int cycles);
    for (int k = 0; k < cycles; k++) begin
      fb_edge[fb_count] = on_grid(first + k * period);
      fb_edge[fb_count + 1] = on_grid(first + k * period + period / 2.0);
      fb_count = fb_count + 2;
    end
  endtask

  initial begin
    string out_path;
    int out;
    int fb_next;
    real now;
    real next_ref;
    real window_at [4];
    real window_total [4];
    int window_next;

    void'($value$plusargs("c1=%e", c1));
    void'($value$plusargs("c2=%e", c2));
    void'($value$plusargs("r1=%e", r1));
    void'($value$plusargs("vstart=%e", vstart));
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "pull_tb: no +out=PATH");
    if (!(c1 > 0.0 && c2 > 0.0 && r1 > 0.0 && c1 < 1.0e300 && c2 < 1.0e300 && r1 < 1.0e300))
      $fatal(1, "pull_tb: c1, c2 and r1 must be positive and finite");
    if (vstart != vstart || vstart > 1.0e300 || vstart < -1.0e300)
      $fatal(1, "pull_tb: vstart = %g is not finite", vstart);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "pull_tb: cannot write %s", out_path);

    place_fb(START, PERIOD, SETTLE);
    place_fb(SLOW_START, SLOW_PERIOD, SLOW_CYCLES);
    place_fb(FAST_START, FAST_PERIOD, FAST_CYCLES);

    window_at[0] = on_grid(SLOW_WINDOW);
    window_at[1] = on_grid(SLOW_WINDOW + WINDOW);
    window_at[2] = on_grid(FAST_WINDOW);
    window_at[3] = on_grid(FAST_WINDOW + WINDOW);

    // every node starts at vstart
    total = (c1 + c2) * vstart;
    split = 0.0;
    vout = vstart;

    // The filter is settled to each time before the edges of that time are
    // made, so the model samples OUT at the edges. The loop ends by its
    // condition, because Verilator 5.046 lost the loop's updates of the window
    // count after a break.
    fb_next = 0;
    window_next = 0;
    next_ref = START;
    now = $realtime;
    settle(now);
    while (now < STOP - EPSILON) begin
      while (window_next < 4 && window_at[window_next] <= now + EPSILON) begin
        window_total[window_next] = total;
        window_next++;
      end

      if (next_ref <= now + EPSILON) begin
        ref_clock = !ref_clock;
        next_ref = next_ref + PERIOD / 2.0;
      end
      if (fb_next < FB_EDGES && fb_edge[fb_next] <= now + EPSILON) begin
        feedback = !feedback;
        fb_next++;
      end

      alarm_at = next_ref;
      if (fb_next < FB_EDGES && fb_edge[fb_next] < alarm_at) alarm_at = fb_edge[fb_next];
      if (window_next < 4 && window_at[window_next] < alarm_at) alarm_at = window_at[window_next];
      if (STOP < alarm_at) alarm_at = on_grid(STOP);
      alarm_request++;
      @(alarm_fired or iout or qimpulse);
      now = $realtime;
      settle(now);
    end

    if (window_next != 4)
      $fatal(1, "pull_tb: the run ended before its windows");
    $fdisplay(out, "charge_slow_c %.9e", window_total[1] - window_total[0]);
    $fdisplay(out, "charge_fast_c %.9e", window_total[3] - window_total[2]);
    $fdisplay(out, "window_s %.9e", WINDOW * 1.0e-9);
    $fclose(out);
    $display("vout_v = %.9f", vout);
    $finish;
  end

endmodule
