// Single-vector wrapper of braze_cal for the ngspice co-simulation.
module braze_cal_vlng (
  input  logic [4:0]  pins_in,   // clk en por ok cmp, first bit first
  output logic [17:0] pins_out   // hold short cal rst s h m4..m0 ready code5..code0, first bit first
);

  // d_cosim maps its first connection to the most significant bit of each vector.
  braze_cal calibration (
    .clk   (pins_in[4]),
    .en    (pins_in[3]),
    .por   (pins_in[2]),
    .ok    (pins_in[1]),
    .cmp   (pins_in[0]),
    .hold  (pins_out[17]),
    .short (pins_out[16]),
    .cal   (pins_out[15]),
    .rst   (pins_out[14]),
    .s     (pins_out[13]),
    .h     (pins_out[12]),
    .m     (pins_out[11:7]),
    .ready (pins_out[6]),
    .code  (pins_out[5:0])
  );

endmodule
