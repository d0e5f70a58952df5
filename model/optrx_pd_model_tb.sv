// laith-optrx pseudo-differential model testbench
`timescale 1ps/1fs

module optrx_pd_model_tb;
  import optrx_params::*;

  parameter real CPD_L = 10e-12;
  parameter real CPD_S = 3e-12;
  localparam int STEP_PS = 2;

  real  ipd_l = 0.0, ipd_s = 0.0;
  real  vout_l, vout_s, voutd_l, voutd_s, vod_l, vod_s;
  logic range_l = 1'b0, range_s = 1'b1;

  optrx_pd_model #(.CPD(CPD_L), .STEP_PS(STEP_PS)) dut_l (
    .ipd(ipd_l), .range_s(range_l), .vout(vout_l), .voutd(voutd_l), .vod(vod_l));
  optrx_pd_model #(.CPD(CPD_S), .STEP_PS(STEP_PS)) dut_s (
    .ipd(ipd_s), .range_s(range_s), .vout(vout_s), .voutd(voutd_s), .vod(vod_s));

  task automatic drive(input logic s, input real i);
    if (s) ipd_s = i;
    else ipd_l = i;
  endtask

  // Every figure is taken on vod
  function automatic real output_of(input logic s);
    return s ? vod_s : vod_l;
  endfunction

  `include "optrx_measure.svh"

endmodule
