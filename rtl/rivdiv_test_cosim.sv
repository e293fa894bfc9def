// Flat-vector wrapper of rivdiv_test for ngspice d_cosim

module rivdiv_test_cosim (
    input  logic [25:0] din,
    output logic [17:0] dout
);

  rivdiv_test counter (
      .clk_pre   (din[25]),
      .clk_ref   (din[24]),
      .rst_n     (din[23]),
      .start     (din[22]),
      .window_sel(din[21:20]),
      .expected  (din[19:4]),
      .tolerance (din[3:0]),
      .count     (dout[17:2]),
      .done      (dout[1]),
      .pass      (dout[0])
  );

endmodule
