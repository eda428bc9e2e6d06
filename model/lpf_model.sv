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
// Hand-over (a bench's, scenario bench of eclap_model_top.sv): a rise of hv sets v1, icp
// and vctl to hv_v1, hv_icp and hv_vctl at that instant; own_v1, own_icp and own_vctl
// give the filter's own state there, advanced exactly from its last step with the
// charge delivered since; the next step then runs from the hand-over's instant (both
// partial steps by the same exact update over their own length).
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
  input  logic       hv,       // a bench's hand-over: the state set on its rise ...
  input  real        hv_v1,    // ... to these (V)
  input  real        hv_icp,
  input  real        hv_vctl,
  output real        own_v1,   // the filter's own state at the hand-over (V)
  output real        own_icp,
  output real        own_vctl,
  output real        v1,
  output real        icp,
  output real        vctl
);
  real phi[2][3][3];
  real gam[2][3];
  bit  ready = 0;
  real q_last = 0.0;
  real t_last = 0.0;        // the instant of the state (v1, icp, vctl)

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

  // the exact update over h ps with the precharge off (s = 0) or on (1)
  function automatic void update(input real h_ps, input int s, output real ph[3][3],
                                 output real ga[3]);
    real r1, c1, c2, r2, c3, rp, h, m[4][4], e[4][4];
    r1 = need("r1_ohm"); c1 = need("c1_f"); c2 = need("c2_f");
    r2 = need("r2_ohm"); c3 = need("c3_f"); rp = opt("prechg_r_ohm", 6.0e3);
    h  = h_ps * 1e-12;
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
      for (int j = 0; j < 3; j++) ph[i][j] = e[i][j];
      ga[i] = e[i][3];
    end
  endfunction

  function automatic void build();
    real ph[3][3], ga[3];
    for (int s = 0; s < 2; s++) begin
      update(TICK_PS, s, ph, ga);
      for (int i = 0; i < 3; i++) begin
        for (int j = 0; j < 3; j++) phi[s][i][j] = ph[i][j];
        gam[s][i] = ga[i];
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

  // charge into icp up to now, from both pumps and the bench
  function automatic real q_now();
    real now;
    now = $realtime;
    return q_done + pulse_q(pa, pb, pi, now) + q_acc + run_i * (now - t_on) + q_kick;
  endfunction

  // the state advanced from t_last to now
  task automatic advance();
    real now, q, u, h, x0, x1, x2, ph[3][3], ga[3];
    int  s;
    now = $realtime;
    h = now - t_last;
    if (h <= 0.0) return;
    q = q_now();
    u = (q - q_last) / (h * 1e-12);
    q_last = q;
    s = pen ? 1 : 0;
    if (pen) u = u + v_pre / opt("prechg_r_ohm", 6.0e3);
    if (h > TICK_PS - 1e-6 && h < TICK_PS + 1e-6) begin
      ph = phi[s];
      ga = gam[s];
    end else begin
      update(h, s, ph, ga);
    end
    x0 = v1; x1 = icp; x2 = vctl;
    v1   = ph[0][0] * x0 + ph[0][1] * x1 + ph[0][2] * x2 + ga[0] * u;
    icp  = ph[1][0] * x0 + ph[1][1] * x1 + ph[1][2] * x2 + ga[1] * u;
    vctl = ph[2][0] * x0 + ph[2][1] * x1 + ph[2][2] * x2 + ga[2] * u;
    t_last = now;
  endtask

  always @(negedge tick) begin
    if (!ready) begin
      build();
      q_last = 0.0;
      t_last = $realtime - TICK_PS;
    end
    advance();
  end

  always @(posedge hv) begin
    advance();
    own_v1 = v1;
    own_icp = icp;
    own_vctl = vctl;
    v1 = hv_v1;
    icp = hv_icp;
    vctl = hv_vctl;
  end
endmodule
