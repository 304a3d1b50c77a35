`timescale 1ns/1fs

module wake_tb;

  localparam real PERIOD = 20.0;
  localparam real ENABLE_TIME = 20.0;
  localparam real FIRST_EDGE = 10.0;
  localparam real WINDOW_LEAD = 5.0;

  logic ref_clock = 1'b0;
  logic feedback = 1'b0;
  logic enable = 1'b0;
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

  // charge into OUT
  real total = 0.0;
  real held_current = 0.0;
  real seen_impulse = 0.0;
  real last_time = 0.0;

  always @(iout or qimpulse) begin
    real now;
    now = $realtime;
    total = total + held_current * (now - last_time) * 1.0e-9 + qimpulse - seen_impulse;
    held_current = iout;
    seen_impulse = qimpulse;
    last_time = now;
  end

  function automatic real charge_until(input real now);
    return total + held_current * (now - last_time) * 1.0e-9;
  endfunction

  initial begin
    string out_path;
    int out;
    int cycles;
    real start;
    real now;
    real previous;
    real next;

    if (!$value$plusargs("vout=%e", vout))
      $fatal(1, "wake_tb: no +vout=V");
    if (!$value$plusargs("cycles=%d", cycles))
      $fatal(1, "wake_tb: no +cycles=N");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "wake_tb: no +out=PATH");
    if (vout != vout || vout > 1.0e300 || vout < -1.0e300)
      $fatal(1, "wake_tb: vout = %g is not finite", vout);
    if (cycles < 1)
      $fatal(1, "wake_tb: cycles = %0d, must be at least 1", cycles);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "wake_tb: cannot write %s", out_path);

    // REF and FB in phase from FIRST_EDGE after EN rises
    #(ENABLE_TIME) enable = 1'b1;
    start = ENABLE_TIME + FIRST_EDGE;
    fork
      for (int k = 0; k < cycles; k++) begin
        #(start + k * PERIOD - $realtime);
        ref_clock = 1'b1;
        feedback = 1'b1;
        #(PERIOD / 2.0);
        ref_clock = 1'b0;
        feedback = 1'b0;
      end
      begin
        #(start - WINDOW_LEAD - $realtime);
        now = $realtime;
        previous = charge_until(now);
        for (int k = 0; k < cycles; k++) begin
          #(start + (k + 1) * PERIOD - WINDOW_LEAD - $realtime);
          now = $realtime;
          next = charge_until(now);
          $fdisplay(out, "%0d %.9e", k, next - previous);
          previous = next;
        end
      end
    join

    $fclose(out);
    $finish;
  end

endmodule
