`timescale 1ns/1fs

module charge_tb;

  localparam real PERIOD = 20.0;
  localparam int MAX_POINTS = 1024;
  localparam int SETTLE = 2;
  localparam int MEASURE = 2;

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

  needlepump pump (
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

  initial begin
    string points_path;
    string out_path;
    int out;
    real start;
    real total;

    if (!$value$plusargs("points=%s", points_path))
      $fatal(1, "charge_tb: no +points=PATH");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "charge_tb: no +out=PATH");
    read_points(points_path);
    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "charge_tb: cannot write %s", out_path);

    for (int p = 0; p < point_count; p++) begin
      // pfd held in reset for a period at the new voltage
      enable = 1'b0;
      vout = point_v[p];
      #(PERIOD);
      enable = 1'b1;
      #(PERIOD);
      start = $realtime + PERIOD;
      total = 0.0;

      fork
        for (int k = 0; k <= SETTLE + MEASURE; k++) begin
          #(start + k * PERIOD - $realtime) ref_clock = 1'b1;
          #(PERIOD / 2.0) ref_clock = 1'b0;
        end
        for (int k = 0; k <= SETTLE + MEASURE; k++) begin
          #(start + k * PERIOD + point_delay[p] - $realtime) feedback = 1'b1;
          #(PERIOD / 2.0) feedback = 1'b0;
        end
        // qcycle is read a quarter period after the REF edge that closes each cycle
        for (int k = SETTLE + 1; k <= SETTLE + MEASURE; k++) begin
          #(start + (k + 0.25) * PERIOD - $realtime) total = total + qcycle;
        end
      join

      $fdisplay(out, "%.9e %.9e %.9e", point_v[p], point_delay[p], total / MEASURE);
    end

    $fclose(out);
    $finish;
  end

endmodule
