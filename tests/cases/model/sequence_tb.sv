`timescale 1ns/1fs

module sequence_tb;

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

  // lines "time_ns name value", name one of REF, FB, EN, VOUT and MARK
  initial begin
    string path;
    string name;
    int fd;
    int found;
    int line;
    real at;
    real value;
    real now;

    if (!$value$plusargs("events=%s", path))
      $fatal(1, "sequence_tb: no +events=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "sequence_tb: cannot open %s", path);

    line = 0;
    forever begin
      found = $fscanf(fd, "%e %s %e", at, name, value);
      if (found <= 0 && $feof(fd)) break;
      line++;
      if (found != 3)
        $fatal(1, "sequence_tb: %s: event %0d is not \"time name value\"", path, line);
      if (at < $realtime)
        $fatal(1, "sequence_tb: %s: event %0d goes back in time", path, line);
      #(at - $realtime);
      now = $realtime;
      if (name == "REF") ref_clock = value != 0.0;
      else if (name == "FB") feedback = value != 0.0;
      else if (name == "EN") enable = value != 0.0;
      else if (name == "VOUT") vout = value;
      else if (name == "MARK")
        $display("mark %.6f %.9e %b %b", now,
                 total + held_current * (now - last_time) * 1.0e-9, up, dn);
      else $fatal(1, "sequence_tb: %s: event %0d names no signal", path, line);
    end
    $fclose(fd);
    $finish;
  end

endmodule
