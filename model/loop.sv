`timescale 1ns/1fs

module loop;

  // times in ns
  localparam real REF_FREQUENCY = 50.0e6;
  localparam real PERIOD = 1.0e9 / REF_FREQUENCY;
  localparam int WINDOW = 200;
  localparam real LOCK_TOLERANCE = 0.010;
  localparam real EPSILON = 1.0e-7;

  // settings
  real c1 = 40.0e-12;
  real c2 = 4.0e-12;
  real r1 = 10.0e3;
  real kvco = 500.0e6;
  real vlock = 1.5;
  int  divide = 20;
  int  cycles = 2000;
  int  trace = 0;
  int  phases = 0;

  logic ref_clock = 1'b0;
  logic feedback = 1'b0;
  logic vco = 1'b0;
  logic enable = 1'b1;
  real  vout = 0.0;
  real  iout;
  real  qimpulse;
  real  qcycle;
  logic up;
  logic dn;

  needlepump pump (
    .REF(ref_clock), .FB(feedback), .EN(enable), .vout(vout),
    .iout(iout), .qimpulse(qimpulse), .qcycle(qcycle), .up(up), .dn(dn)
  );

  // loop filter, shared with the pull testbench
  `include "filter.svh"

  // wake-up timer
  int  alarm_request;
  int  alarm_served;
  int  alarm_fired;
  real alarm_at;

  always begin
    wait (alarm_request != alarm_served);
    alarm_served = alarm_request;
    if (alarm_at > $realtime) #(alarm_at - $realtime);
    alarm_fired = alarm_served;
  end

  // phase record
  real ref_time[];
  real phase_error[];
  bit  paired[];
  int  ref_count = 0;
  int  waiting = 0;
  real last_fb_time = 0.0;
  bit  fb_free = 1'b0;

  task automatic record_ref(input real now);
    ref_count++;
    ref_time[ref_count] = now;
    paired[ref_count] = 1'b0;
    waiting = 0;
    if (fb_free && now - last_fb_time < PERIOD / 2.0) begin
      phase_error[ref_count] = last_fb_time - now;
      paired[ref_count] = 1'b1;
      fb_free = 1'b0;
    end else begin
      waiting = ref_count;
    end
  endtask

  task automatic record_fb(input real now);
    if (waiting != 0 && now - ref_time[waiting] <= PERIOD / 2.0) begin
      phase_error[waiting] = now - ref_time[waiting];
      paired[waiting] = 1'b1;
      waiting = 0;
      fb_free = 1'b0;
    end else begin
      last_fb_time = now;
      fb_free = 1'b1;
    end
  endtask

  // Edge times are kept on the 1 fs grid of the timescale. Off the grid, a
  // wait rounded to zero would wake the loop again at the same time for ever.
  function automatic real on_grid(input real t);
    return $floor(t * 1.0e6 + 0.5) * 1.0e-6;
  endfunction

  // reference, vco, divider and filter
  initial begin
    real now;
    real next_ref;
    real next_vco;
    real end_time;
    real frequency;
    real spo;
    real lock_time;
    int  count;
    int  last_out;

    void'($value$plusargs("c1=%e", c1));
    void'($value$plusargs("c2=%e", c2));
    void'($value$plusargs("r1=%e", r1));
    void'($value$plusargs("kvco=%e", kvco));
    void'($value$plusargs("vlock=%e", vlock));
    void'($value$plusargs("divide=%d", divide));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("phases=%d", phases));
    if (!(c1 > 0.0 && c2 > 0.0 && r1 > 0.0 && kvco > 0.0))
      $fatal(1, "loop: c1, c2, r1 and kvco must be positive");
    if (divide < 2)
      $fatal(1, "loop: divide = %0d, must be at least 2", divide);
    if (cycles <= WINDOW)
      $fatal(1, "loop: cycles = %0d, must exceed %0d", cycles, WINDOW);

    ref_time = new[cycles + 1];
    phase_error = new[cycles + 1];
    paired = new[cycles + 1];

    // both capacitors start 0.3 V below lock
    total = (c1 + c2) * (vlock - 0.3);
    split = 0.0;
    vout = vlock - 0.3;

    count = 0;
    next_ref = PERIOD;
    end_time = cycles * PERIOD + PERIOD / 2.0;
    frequency = divide * REF_FREQUENCY + kvco * (vout - vlock);
    next_vco = on_grid(0.5e9 / frequency);

    // Every edge is made after the filter is settled to its time, so the model
    // samples OUT exactly at REF and FB edges. At a PFD reset it sees OUT as of
    // the last edge or current change, W earlier at most.
    forever begin
      now = $realtime;
      settle(now);
      if (trace > 0) begin
        $display("trace %.6f %.9e %.9e %.9e", now, iout, qimpulse, vout);
        trace--;
      end
      if (now >= end_time - EPSILON) break;

      if (next_ref <= now + EPSILON) begin
        if (ref_clock) begin
          ref_clock = 1'b0;
        end else begin
          record_ref(now);
          ref_clock = 1'b1;
        end
        next_ref = next_ref + PERIOD / 2.0;
      end

      if (next_vco <= now + EPSILON) begin
        vco = !vco;
        if (vco) begin
          if (count == 0) begin
            record_fb(now);
            feedback = 1'b1;
          end else if (count == divide / 2) begin
            feedback = 1'b0;
          end
          count = (count + 1) % divide;
        end
        frequency = divide * REF_FREQUENCY + kvco * (vout - vlock);
        if (frequency <= 0.0)
          $fatal(1, "loop: VCO frequency %g Hz at %g V", frequency, vout);
        next_vco = on_grid(now + 0.5e9 / frequency);
      end

      alarm_at = next_ref < next_vco ? next_ref : next_vco;
      if (end_time < alarm_at) alarm_at = end_time;
      alarm_request++;
      @(alarm_fired or iout or qimpulse);
    end

    // static phase offset over the last cycles
    spo = 0.0;
    for (int k = cycles - WINDOW + 1; k <= cycles; k++) begin
      if (!paired[k])
        $fatal(1, "loop: REF cycle %0d of %0d has no FB edge within half a period",
               k, cycles);
      spo = spo + phase_error[k];
    end
    spo = spo / WINDOW;

    // lock time is the last REF edge whose phase error is missing or more than
    // 10 ps away from the static phase offset
    lock_time = 0.0;
    last_out = 0;
    for (int k = 1; k <= cycles; k++) begin
      if (!paired[k] || phase_error[k] - spo > LOCK_TOLERANCE
          || spo - phase_error[k] > LOCK_TOLERANCE)
        last_out = k;
    end
    if (last_out > 0) lock_time = ref_time[last_out];

    if (phases != 0)
      for (int k = 1; k <= cycles; k++)
        $display("phase %0d %.6f %.6f %0d", k, ref_time[k], phase_error[k], paired[k]);

    $display("spo_ps = %.3f", spo * 1.0e3);
    $display("lock_us = %.4f", lock_time * 1.0e-3);
    $display("vout_v = %.6f", vout);
    $display("cycles = %0d", ref_count);
    $finish;
  end

endmodule
