// din  = {clk, en, ovr, trim[4:0], cmp}
// dout = {code[4:0], half, cal, track, rst, step, strobe, done}
// d_cosim takes each vector from its msb, so a deck lists the nodes in the
// order above.
module cal_cosim (
  input  logic [8:0]  din,
  output logic [11:0] dout
);

  cal_fsm fsm (
    .clk    (din[8]),
    .en     (din[7]),
    .ovr    (din[6]),
    .trim   (din[5:1]),
    .cmp    (din[0]),
    .code   (dout[11:7]),
    .half   (dout[6]),
    .cal    (dout[5]),
    .track  (dout[4]),
    .rst    (dout[3]),
    .step   (dout[2]),
    .strobe (dout[1]),
    .done   (dout[0])
  );

endmodule
