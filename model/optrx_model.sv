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

  // Static transfer of a block, relative to the dark level, in u = x / SCALE of its sweep
  function automatic real curve(input real u, input real c1, c2, c3, c4, c5, c6, c7);
    return u * (c1 + u * (c2 + u * (c3 + u * (c4 + u * (c5 + u * (c6 + u * c7))))));
  endfunction

  function automatic real mirror_curve(input real i, input logic s);
    if (s) return curve(i / MIRROR_S_SCALE,
      MIRROR_S_C1, MIRROR_S_C2, MIRROR_S_C3, MIRROR_S_C4, MIRROR_S_C5, MIRROR_S_C6, MIRROR_S_C7);
    return curve(i / MIRROR_L_SCALE,
      MIRROR_L_C1, MIRROR_L_C2, MIRROR_L_C3, MIRROR_L_C4, MIRROR_L_C5, MIRROR_L_C6, MIRROR_L_C7);
  endfunction

  function automatic real tia_curve(input real i, input logic s);
    if (s) return curve(i / TIA_S_SCALE,
      TIA_S_C1, TIA_S_C2, TIA_S_C3, TIA_S_C4, TIA_S_C5, TIA_S_C6, TIA_S_C7);
    return curve(i / TIA_L_SCALE,
      TIA_L_C1, TIA_L_C2, TIA_L_C3, TIA_L_C4, TIA_L_C5, TIA_L_C6, TIA_L_C7);
  endfunction

  function automatic real sf_curve(input real v, input logic s);
    if (s) return curve(v / SF_S_SCALE,
      SF_S_C1, SF_S_C2, SF_S_C3, SF_S_C4, SF_S_C5, SF_S_C6, SF_S_C7);
    return curve(v / SF_L_SCALE,
      SF_L_C1, SF_L_C2, SF_L_C3, SF_L_C4, SF_L_C5, SF_L_C6, SF_L_C7);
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
