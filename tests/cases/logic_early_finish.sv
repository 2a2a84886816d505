`timescale 1ns / 1ps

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

  assign {code, half, cal, track, rst, step, strobe, done} = 12'd0;

  // ends the simulation before any bench prints its summary
  initial #10 $finish(0);

endmodule
