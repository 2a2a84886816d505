module cal_fsm (
  input  logic       clk,
  input  logic       en,
  input  logic       ovr,
  input  logic [4:0] trim,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       half,
  output logic       cal,
  output logic       track,
  output logic       rst,
  output logic       step,
  output logic       strobe,
  output logic       done
);

  assign code = 5'd0
  assign {half, cal, track, rst, step, strobe, done} = 7'd0;

endmodule
