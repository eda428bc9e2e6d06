// lpf_model: the loop filter (analog/lpf.sp), with the precharge (prechg_model) on
// its node icp.
//
//   C1 dv1/dt = (v2 - v1) / R1
//   C2 dv2/dt = i - (v2 - v1) / R1 - (v2 - v3) / R2 + pen x (V_pre - v2) / R_pre
//   C3 dv3/dt = (v2 - v3) / R2                      v2 = icp, v3 = vctl
//
// i is the pumps' current into icp. With the inputs held over a step h (TICK_PS),
// the exact update is x(t + h) = Phi x(t) + Gam u, u = i + pen x V_pre / R_pre, where
// exp([[A, B], [0, 0]] h) = [[Phi, Gam], [0, 1]] (scaling and squaring of a Taylor
// series, to double precision); one pair for pen low, one for pen high. i over a step
// is the charge that the pumps delivered in it, divided by h: charge is conserved
// exactly; the pulses' timing inside a step is lost (a smear of at most one step).
// The filter steps on the falling edge of tick, half a step after the ring and the
// pumps publish, so every block reads the others' values of the last edge.
`timescale 1ps/1fs
module lpf_model
  import eclap_model_pkg::*;
(
  input  logic       tick,
  input  logic       pen,      // the precharge drives icp ...
  input  real        v_pre,    // ... towards this level (prechg_model)
  input  real        q_done,   // main pump (apd_pump_model)
  input  real        pa,
  input  real        pb,
  input  real        pi,
  input  real        q_acc,    // aid pump (aid_model)
  input  real        run_i,
  input  real        t_on,
  input  real        q_kick,   // a bench's charge into icp (C), summed up
  output real        v1,
  output real        icp,
  output real        vctl
);
  real phi[2][3][3];
  real gam[2][3];
  bit  ready = 0;
  real q_last = 0.0;

  // exp(M) of a 4x4 matrix
  function automatic void expm4(input real a[4][4], output real e[4][4]);
    real s[4][4], term[4][4], tmp[4][4], nrm;
    int  sq;
    nrm = 0.0;
    for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) nrm = rmax(nrm, rabs(a[i][j]));
    sq = 0;
    while (nrm * 4.0 > 0.5) begin nrm = nrm / 2.0; sq++; end
    for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) begin
      s[i][j] = a[i][j] / (2.0 ** sq);
      e[i][j] = (i == j) ? 1.0 : 0.0;
      term[i][j] = e[i][j];
    end
    for (int k = 1; k <= 18; k++) begin
      for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) begin
        tmp[i][j] = 0.0;
        for (int l = 0; l < 4; l++) tmp[i][j] += term[i][l] * s[l][j];
      end
      for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) begin
        term[i][j] = tmp[i][j] / k;
        e[i][j] += term[i][j];
      end
    end
    for (int q = 0; q < sq; q++) begin
      for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) begin
        tmp[i][j] = 0.0;
        for (int l = 0; l < 4; l++) tmp[i][j] += e[i][l] * e[l][j];
      end
      e = tmp;
    end
  endfunction

  function automatic void build();
    real r1, c1, c2, r2, c3, rp, h, m[4][4], e[4][4];
    r1 = need("r1_ohm"); c1 = need("c1_f"); c2 = need("c2_f");
    r2 = need("r2_ohm"); c3 = need("c3_f"); rp = opt("prechg_r_ohm", 6.0e3);
    h  = TICK_PS * 1e-12;
    for (int s = 0; s < 2; s++) begin
      for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) m[i][j] = 0.0;
      m[0][0] = -1.0 / (r1 * c1);  m[0][1] = 1.0 / (r1 * c1);
      m[1][0] = 1.0 / (r1 * c2);   m[1][1] = -(1.0 / r1 + 1.0 / r2) / c2;
      m[1][2] = 1.0 / (r2 * c2);
      if (s == 1) m[1][1] -= 1.0 / (rp * c2);
      m[2][1] = 1.0 / (r2 * c3);   m[2][2] = -1.0 / (r2 * c3);
      m[1][3] = 1.0 / c2;          // input: current into icp
      for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) m[i][j] *= h;
      expm4(m, e);
      for (int i = 0; i < 3; i++) begin
        for (int j = 0; j < 3; j++) phi[s][i][j] = e[i][j];
        gam[s][i] = e[i][3];
      end
    end
    v1 = opt("vctl_init_v", 0.0);
    icp = v1;
    vctl = v1;
    ready = 1;
  endfunction

  initial begin
    v1 = 0.0;
    icp = 0.0;
    vctl = 0.0;
  end

  always @(negedge tick) begin
    real now, q, u, x0, x1, x2;
    int  s;
    if (!ready) begin
      build();
      q_last = 0.0;
    end
    now = $realtime;
    // charge into icp up to now, from both pumps and the bench
    q = q_done + pulse_q(pa, pb, pi, now) + q_acc + run_i * (now - t_on) + q_kick;
    u = (q - q_last) / (TICK_PS * 1e-12);
    q_last = q;
    s = pen ? 1 : 0;
    if (pen) u = u + v_pre / opt("prechg_r_ohm", 6.0e3);
    x0 = v1; x1 = icp; x2 = vctl;
    v1   = phi[s][0][0] * x0 + phi[s][0][1] * x1 + phi[s][0][2] * x2 + gam[s][0] * u;
    icp  = phi[s][1][0] * x0 + phi[s][1][1] * x1 + phi[s][1][2] * x2 + gam[s][1] * u;
    vctl = phi[s][2][0] * x0 + phi[s][2][1] * x1 + phi[s][2][2] * x2 + gam[s][2] * u;
  end
endmodule
