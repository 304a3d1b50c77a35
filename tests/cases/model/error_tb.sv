module error_tb;
  initial begin
    $error("deliberate error");
    $display("after");
    $finish;
  end
endmodule
