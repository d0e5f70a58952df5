// laith-optrx pseudo-differential model
`timescale 1ps/1fs

module optrx_pd_model #(
  parameter real CPD = 10e-12,     // photodiode capacitance, and that of the blind dummy (F)
  parameter int  STEP_PS = 2       // integration step
) (
  input  real  ipd,                // photocurrent drawn from in (A)
  input  logic range_s,            // high selects range S
  output real  vout,               // lit channel (V)
  output real  voutd,              // dummy channel (V)
  output real  vod                 // out - outd (V)
);

  // Lit channel and blind dummy
  // The crosstalk through vref (about -37 dB at tt) is left out, so the dummy holds its dark
  // level and vod is the lit channel's swing. The parameters come from block benches on the
  // two-channel top, which carry the dummy's load on vref.
  optrx_model #(.CPD(CPD), .STEP_PS(STEP_PS)) lit (.ipd(ipd), .range_s(range_s), .vout(vout));
  optrx_model #(.CPD(CPD), .STEP_PS(STEP_PS)) blind (.ipd(0.0), .range_s(range_s), .vout(voutd));

  assign vod = vout - voutd;

endmodule
