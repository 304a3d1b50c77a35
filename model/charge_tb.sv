`timescale 1ns/1fs

module charge_tb;

  localparam real PERIOD = 20.0;
  localparam int MAX_POINTS = 1024;
  localparam int SETTLE = 2;
  localparam int MEASURE = 2;
  localparam int TABLE_POINTS = 128;

  logic ref_clock = 1'b0;
  logic feedback = 1'b0;
  logic enable = 1'b0;
  real  vout = 0.0;
  real  iout;
  real  qimpulse;
  real  qcycle;
  logic up;
  logic dn;

  real point_v [MAX_POINTS];
  real point_delay [MAX_POINTS];
  int  point_count = 0;

  needlepump #(.MAX_POINTS(TABLE_POINTS)) pump (
    .REF(ref_clock), .FB(feedback), .EN(enable), .vout(vout),
    .iout(iout), .qimpulse(qimpulse), .qcycle(qcycle), .up(up), .dn(dn)
  );

  task automatic read_points(input string path);
    int fd;
    int found;
    real v;
    real delay;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "charge_tb: cannot open %s", path);
    forever begin
      found = $fscanf(fd, "%e", v);
      if (found != 1) begin
        if (!$feof(fd))
          $fatal(1, "charge_tb: %s: point %0d is not a number", path, point_count + 1);
        break;
      end
      if ($fscanf(fd, "%e", delay) != 1)
        $fatal(1, "charge_tb: %s: point %0d delay is missing or not a number",
               path, point_count + 1);
      if (point_count == MAX_POINTS)
        $fatal(1, "charge_tb: %s: more than %0d points", path, MAX_POINTS);
      if (v != v || v > 1.0e300 || v < -1.0e300)
        $fatal(1, "charge_tb: %s: point %0d voltage is not finite", path, point_count + 1);
      if (!(delay > -PERIOD / 2.0 && delay < PERIOD / 2.0))
        $fatal(1, "charge_tb: %s: point %0d delay %g ns outside half a period",
               path, point_count + 1, delay);
      point_v[point_count] = v;
      point_delay[point_count] = delay;
      point_count++;
    end
    $fclose(fd);
    if (point_count == 0)
      $fatal(1, "charge_tb: %s: no points", path);
  endtask

  // cycles + 1 REF edges from a period after now, with FB late by delay;
  // total sums qcycle over the cycles after the first counted ones
  task automatic run_cycles(input real delay, input int cycles, input int counted,
                            output real total);
    real start;
    start = $realtime + PERIOD;
    total = 0.0;
    fork
      for (int k = 0; k <= cycles; k++) begin
        #(start + k * PERIOD - $realtime) ref_clock = 1'b1;
        #(PERIOD / 2.0) ref_clock = 1'b0;
      end
      for (int k = 0; k <= cycles; k++) begin
        #(start + k * PERIOD + delay - $realtime) feedback = 1'b1;
        #(PERIOD / 2.0) feedback = 1'b0;
      end
      // qcycle is read a quarter period after the REF edge that closes each cycle
      for (int k = counted + 1; k <= cycles; k++) begin
        #(start + (k + 0.25) * PERIOD - $realtime) total = total + qcycle;
      end
    join
  endtask

  initial begin
    string points_path;
    string out_path;
    int out;
    real total;

    if (!$value$plusargs("points=%s", points_path))
      $fatal(1, "charge_tb: no +points=PATH");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "charge_tb: no +out=PATH");
    read_points(points_path);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "charge_tb: cannot write %s", out_path);

    // EN rises once, and in-phase cycles use up the longest wake table
    vout = point_v[0];
    #(PERIOD);
    enable = 1'b1;
    run_cycles(0.0, TABLE_POINTS + 1, TABLE_POINTS + 1, total);

    // vout changes only while the pfd is idle
    for (int p = 0; p < point_count; p++) begin
      vout = point_v[p];
      run_cycles(point_delay[p], SETTLE + MEASURE, SETTLE, total);
      $fdisplay(out, "%.9e %.9e %.9e", point_v[p], point_delay[p], total / MEASURE);
    end

    $fclose(out);
    $finish;
  end

endmodule
