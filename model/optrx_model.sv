// laith-optrx receiver model
`timescale 1ps/1fs

module optrx_model
  import optrx_params::*;
#(
  parameter real CPD = 10e-12,     // photodiode capacitance (F)
  parameter int  STEP_PS = 2       // integration step
) (
  input  real  ipd,                // photocurrent drawn from in (A)
  input  logic range_s,            // high selects range S
  output real  vout                // output voltage (V)
);

  localparam real DT = STEP_PS * 1e-12;

  // Small-signal states, all zero in the dark
  real vx = 0.0;      // fall of X below its dark level
  real il1 = 0.0;     // currents in the inductive branches of Zin
  real il2 = 0.0;
  real ix = 0.0;      // current in Zin
  real iin = 0.0;     // current into the whole X node, Cx included
  real iz = 0.0;      // Z current into the TIA
  real diz = 0.0;
  real vp = 0.0;      // TIA pole pair
  real dvp = 0.0;
  real vt = 0.0;      // TIA output change
  real vo = 0.0;      // follower output change

  // Parameters of the selected range
  real r0, r1, tau1, r2, tau2, cx, wm, qm, wt, qt, tz, wf;

  // Static transfer of each block, relative to the dark level
  function automatic real mirror_curve(input real i, input logic s);
    if (s) return MIRROR_S_K1 * i + MIRROR_S_K2 * i * i + MIRROR_S_K3 * i * i * i;
    return MIRROR_L_K1 * i + MIRROR_L_K2 * i * i + MIRROR_L_K3 * i * i * i;
  endfunction

  function automatic real tia_curve(input real i, input logic s);
    if (s) return TIA_S_K1 * i + TIA_S_K2 * i * i + TIA_S_K3 * i * i * i;
    return TIA_L_K1 * i + TIA_L_K2 * i * i + TIA_L_K3 * i * i * i;
  endfunction

  function automatic real sf_curve(input real v, input logic s);
    if (s) return SF_S_K1 * v + SF_S_K2 * v * v + SF_S_K3 * v * v * v;
    return SF_L_K1 * v + SF_L_K2 * v * v + SF_L_K3 * v * v * v;
  endfunction

  // Start at the dark output
  initial vout = range_s ? VOUT_S_DARK : VOUT_L_DARK;

  always #(STEP_PS) begin
    r0   = range_s ? ZIN_S_R0 : ZIN_L_R0;
    r1   = range_s ? ZIN_S_R1 : ZIN_L_R1;
    tau1 = range_s ? ZIN_S_TAU1 : ZIN_L_TAU1;
    r2   = range_s ? ZIN_S_R2 : ZIN_L_R2;
    tau2 = range_s ? ZIN_S_TAU2 : ZIN_L_TAU2;
    cx   = range_s ? ZIN_S_CX : ZIN_L_CX;
    wm   = 2.0 * PI * (range_s ? MIRROR_S_F0 : MIRROR_L_F0);
    qm   = range_s ? MIRROR_S_Q : MIRROR_L_Q;
    wt   = 2.0 * PI * (range_s ? TIA_S_F0 : TIA_L_F0);
    qt   = range_s ? TIA_S_Q : TIA_L_Q;
    tz   = range_s ? TIA_S_TZ : TIA_L_TZ;
    wf   = 2.0 * PI * (range_s ? SF_S_F0 : SF_L_F0);

    // Photodiode node: (Cpd + Cx) dvx/dt = ipd - ix
    // Zin is R0 in series with R1 || L1 and R2 || L2 (Lk = Rk tauk), the rise that the replica
    // path loses at high frequency, so vx = R0 ix + R1 (ix - il1) + R2 (ix - il2). The block
    // bench measures the mirror from the current into the whole X node, so the mirror is
    // driven by ix plus the share of the node current that charges Cx.
    ix = (vx + r1 * il1 + r2 * il2) / (r0 + r1 + r2);
    iin = ix + cx * (ipd - ix) / (CPD + cx);
    vx = vx + DT * (ipd - ix) / (CPD + cx);
    il1 = il1 + DT * (ix - il1) / tau1;
    il2 = il2 + DT * (ix - il2) / tau2;

    // Z mirror: second-order low pass on the static current gain
    diz = diz + DT * (wm * wm * (mirror_curve(iin, range_s) - iz) - wm / qm * diz);
    iz = iz + DT * diz;

    // TIA closed loop: a pole pair and one zero on the static transresistance
    dvp = dvp + DT * (wt * wt * (tia_curve(iz, range_s) - vp) - wt / qt * dvp);
    vp = vp + DT * dvp;
    vt = vp + tz * dvp;

    // Follower into 1 pF: one pole
    vo = vo + DT * wf * (sf_curve(vt, range_s) - vo);
    vout = (range_s ? VOUT_S_DARK : VOUT_L_DARK) + vo;
  end

endmodule
