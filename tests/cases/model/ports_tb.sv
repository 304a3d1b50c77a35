`timescale 1ns/1fs

module ports_tb;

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

  task automatic show(input string name);
    $display("%s %.9e %.9e %.9e %b %b", name, iout, qimpulse, qcycle, up, dn);
  endtask

  initial begin
    // REF first, FB 1 ns late
    #10 ref_clock = 1'b1;
    #0.2 show("up_only");
    #0.8 feedback = 1'b1;
    #0.4 show("overlap");
    #0.2 show("after_reset");
    ref_clock = 1'b0;
    feedback = 1'b0;

    // FB first, REF 1 ns late
    #18.4 feedback = 1'b1;
    #0.2 show("dn_only");
    #0.8 ref_clock = 1'b1;
    #0.2 show("first_cycle");
    #0.6 show("second_reset");
    ref_clock = 1'b0;
    feedback = 1'b0;

    // EN low while UP is on, and FB while EN is low
    #18.2 ref_clock = 1'b1;
    #0.3 enable = 1'b0;
    #0.2 show("disabled");
    #0.5 feedback = 1'b1;
    #0.2 show("held");
    #0.8 enable = 1'b1;
    #0.2 show("enabled");
    ref_clock = 1'b0;
    feedback = 1'b0;

    // EN low during the reset pulse, then a clean in-phase cycle
    #16.8 ref_clock = 1'b1;
    #0.1 feedback = 1'b1;
    #0.2 enable = 1'b0;
    #0.7 show("cut_reset");
    ref_clock = 1'b0;
    feedback = 1'b0;
    #1 enable = 1'b1;
    #9 ref_clock = 1'b1;
    feedback = 1'b1;
    #1 show("in_phase");
    $finish;
  end

endmodule
