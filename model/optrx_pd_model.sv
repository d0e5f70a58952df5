// laith-optrx pseudo-differential model
`timescale 1ps/1fs

module optrx_pd_model
  import optrx_params::*;
#(
  parameter real CPD = 10e-12,     // photodiode capacitance, and that of the blind dummy (F)
  parameter int  STEP_PS = 2       // integration step
) (
  input  real  ipd,                // photocurrent drawn from in (A)
  input  logic range_s,            // high selects range S
  output real  vout,               // lit channel (V)
  output real  voutd,              // dummy channel (V)
  output real  vod                 // out - outd (V)
);

  // Lit channel
  optrx_model #(.CPD(CPD), .STEP_PS(STEP_PS)) lit (.ipd(ipd), .range_s(range_s), .vout(vout));

  // Blind dummy at its dark level
  // The dummy carries no photocurrent, and the crosstalk through vref (about -37 dB at tt) is
  // left out, so every state of its channel stays at zero and outd is the dark output. The
  // parameters come from block benches on the two-channel top, which carry the dummy's load on
  // vref.
  assign voutd = range_s ? VOUT_S_DARK : VOUT_L_DARK;

  assign vod = vout - voutd;

endmodule
