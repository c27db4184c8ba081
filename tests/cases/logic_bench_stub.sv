module braze_cal_tb;
  initial begin
    $display("failures = 3");
    $finish;
  end
endmodule
