module broken;
  initial begin
    $display("never")
  end
endmodule
