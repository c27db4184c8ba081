module braze_cal_tb;
  initial $finish;
endmodule
