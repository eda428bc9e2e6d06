// eclap_model_pkg: parameters of Eclap's real-number block models, read from the
// parameter file (format: model/README.md), and the functions the models share.
//
// Units inside the models: time in ps (the simulation's time unit), frequency in
// cycles a ps, charge in C, current in C/ps, voltage in V, R in ohm, C in F. The
// file is in SI units; the getters below convert.
`timescale 1ps/1fs
package eclap_model_pkg;

  localparam real T_REF_PS = 4000.0;  // the 250 MHz reference
  localparam real TICK_PS  = 50.0;    // grid of the filter, ring phase and pumps
  localparam int  NB       = 16;      // bands
  localparam int  NG       = 32;      // gain codes
  localparam int  NP       = 16;      // precharge codes
  localparam int  MAXK     = 9;       // most points of the ring's table
  localparam int  MAXQ     = 64;      // most points of the main path's charge table
  localparam int  CH_LO    = 20;      // the channels of the per-channel values
  localparam int  CH_HI    = 28;
  // defaults of the aid PFD's optional names: analog/pfd.sp's header at tt (bench
  // aidzone, schematic): t_rst 46.4 ps, up2 and dn2 equally wide at +1.7 ps
  localparam real PFD_RST_DEFAULT_S    = 46.4e-12;
  localparam real PFD_OFFSET_DEFAULT_S = 1.7e-12;

  // The precharge code whose ladder tap takes the trim's current steps (analog/prechg.sp:
  // the copies feed and draw tap t7); prechg_step_up_v and prechg_step_dn_v are the steps
  // measured there.
  localparam int PRE_STEP_CODE = 7;

  // ---------------------------------------------------------------- values
  real par[string];        // every name of the file, SI units
  int  ring_k;             // points in the ring's table
  real ring_v[MAXK];       // V
  real ring_f[NB][MAXK];   // Hz
  real gt[NG];             // A/s
  real pre_v[NP];          // V
  bit  pre_ok[NP];         // prechg_v_<p> given
  real pre_up = 0.0;       // V, prechg_step_up_v: the trim's current step up at PRE_STEP_CODE
  real pre_dn = 0.0;       // V, prechg_step_dn_v: its step down (a positive value)
  bit  pre_up_ok = 0;      // prechg_step_up_v given
  bit  pre_dn_ok = 0;      // prechg_step_dn_v given
  int  band_only = -1;     // ring_band_only: the one band whose table is given, or -1
  int  gt_only = -1;       // gt_code_only: the one code whose G_t is given, or -1
  bit  has_table = 0;      // the main path's charge table (qmain_*) is given
  int  q_k = 0;            // its points, code, offsets (ps) and charges (C)
  int  q_code = 0;
  int  stop_code = -1;     // q_stopped_code: the code of the stopped ring's charge, or -1 (not given)
  real q_dt[MAXQ];
  real q_c[MAXQ];
  // the channel that the per-channel values are taken at (set before load(); 0: none,
  // then NAME itself), and the values resolved there (SI units)
  int  chan_sel = 0;
  real eff[string];

  // ---------------------------------------------------------------- assertions
  int n_assert = 0;

  function automatic void fail(input string name, input string msg);
    n_assert++;
    if (n_assert <= 20) $display("ASSERT %s: %s (t = %.3f ns)", name, msg, $realtime / 1000.0);
  endfunction

  // ---------------------------------------------------------------- the file
  // q_sat_c, capture_early_s and capture_late_s are required unless the main path's
  // charge table is given (check()); prechg_v_<p> is optional (prechg_model.sv)
  function automatic bit is_required(input string name);
    if (name inside {"ring_points", "vctl_min_v", "vctl_max_v", "pump_delay_s", "td_s",
                     "dead_zone_s", "aid_i_a", "div_delay_s", "r1_ohm", "c1_f",
                     "c2_f", "r2_ohm", "c3_f"}) return 1;
    return 0;
  endfunction

  // the names that take a per-channel value NAME_chN (N = CH_LO..CH_HI)
  function automatic bit per_channel(input string name);
    return name inside {"div_delay_s", "capture_early_s", "capture_late_s", "td_s",
                        "pump_delay_s", "gt_scale", "ring_start_s", "q_stopped_c"};
  endfunction

  // NAME or any NAME_chN given
  function automatic bit given_any(input string name);
    if (par.exists(name)) return 1;
    for (int n = CH_LO; n <= CH_HI; n++)
      if (par.exists($sformatf("%s_ch%0d", name, n))) return 1;
    return 0;
  endfunction

  // window_early_s and window_late_s: accepted (sets written while they were required
  // carry them) and not read; the APD's output outside its capture has the error's sign
  // wherever the ring edge lies (apd_pump_model.sv), so the model needs no window
  function automatic bit is_optional(input string name);
    return name inside {"prechg_r_ohm", "prechg_step_up_v", "prechg_step_dn_v", "ring_start_s", "apd_outside_up", "pfd_offset_s",
                        "pfd_rst_s", "vctl_init_v", "refd_delay_s", "pfd_reset_by_aen",
                        "window_early_s", "window_late_s", "dead_zone_dn_s",
                        "q_sat_c", "capture_early_s", "capture_late_s",
                        "ring_band_only", "gt_code_only", "qmain_code", "qmain_points",
                        "q_sat_dn_c", "lock_offset_s", "gt_scale", "q_stopped_c",
                        "q_stopped_code", "aid_w0_s", "aid_w0_dn_s", "aid_wp_s", "aid_wp_dn_s",
                        "gate_w_s", "gate_w_dn_s"};
  endfunction

  // widths that may be zero (their default, today's behaviour) but not negative, and
  // below 1 ns (a value in ps written as seconds is refused): the creator's first width,
  // the aid pump's lost width, the hand-over gate's catch width (aid_model.sv,
  // aidgate_model.sv)
  function automatic bit width_name(input string name);
    return name inside {"aid_w0_s", "aid_w0_dn_s", "aid_wp_s", "aid_wp_dn_s", "gate_w_s", "gate_w_dn_s"};
  endfunction

  // names whose value may be zero or negative (every other value must be positive)
  function automatic bit signed_ok(input string name);
    if (name inside {"capture_early_s", "window_early_s", "window_late_s", "pfd_offset_s",
                     "vctl_init_v", "apd_outside_up", "pfd_reset_by_aen", "ring_band_only",
                     "gt_code_only", "qmain_code", "lock_offset_s", "q_stopped_c",
                     "q_stopped_code"}) return 1;
    if (name.len() > 12 && name.substr(0, 11) == "q_stopped_c_") return 1;
    if (name.len() > 16 && name.substr(0, 15) == "capture_early_s_") return 1;
    if (name.len() > 14 && name.substr(0, 13) == "lock_offset_s_") return 1;
    if (name.len() > 9 && name.substr(0, 8) == "qmain_dt_") return 1;
    if (name.len() > 8 && name.substr(0, 7) == "qmain_c_") return 1;
    return 0;
  endfunction

  // names of the indexed families, for the check of unknown names
  function automatic bit digits_ok(input string s, input int lo, input int hi);
    int v;
    if (s.len() == 0 || s.len() > 2) return 0;
    for (int i = 0; i < s.len(); i++) if (s[i] < "0" || s[i] > "9") return 0;
    if (s.len() == 2 && s[0] == "0") return 0;
    v = s.atoi();
    return v >= lo && v <= hi;
  endfunction

  function automatic bit is_indexed(input string name);
    string rest;
    int u;
    if (name.len() > 12 && name.substr(0, 11) == "ring_vctl_v_")
      return digits_ok(name.substr(12, name.len() - 1), 0, MAXK - 1);
    if (name.len() > 10 && name.substr(0, 9) == "ring_f_hz_") begin
      rest = name.substr(10, name.len() - 1);
      u = -1;
      for (int i = 0; i < rest.len(); i++) if (rest[i] == "_") begin u = i; break; end
      if (u <= 0 || u == rest.len() - 1) return 0;
      return digits_ok(rest.substr(0, u - 1), 0, NB - 1) &&
             digits_ok(rest.substr(u + 1, rest.len() - 1), 0, MAXK - 1);
    end
    if (name.len() > 11 && name.substr(0, 10) == "gt_a_per_s_")
      return digits_ok(name.substr(11, name.len() - 1), 0, NG - 1);
    if (name.len() > 9 && name.substr(0, 8) == "prechg_v_")
      return digits_ok(name.substr(9, name.len() - 1), 0, NP - 1);
    if (name.len() > 11 && name.substr(0, 10) == "qmain_dt_s_")
      return digits_ok(name.substr(11, name.len() - 1), 0, MAXQ - 1);
    if (name.len() > 8 && name.substr(0, 7) == "qmain_c_")
      return digits_ok(name.substr(8, name.len() - 1), 0, MAXQ - 1);
    if (name.len() > 14 && name.substr(0, 13) == "lock_offset_s_")
      return digits_ok(name.substr(14, name.len() - 1), 0, NG - 1);
    // NAME_chN of the per-channel names
    for (int i = name.len() - 3; i > 0; i--)
      if (name.substr(i, i + 2) == "_ch")
        return per_channel(name.substr(0, i - 1)) && i + 3 < name.len() &&
               digits_ok(name.substr(i + 3, name.len() - 1), CH_LO, CH_HI);
    return 0;
  endfunction

  function automatic real need(input string name);
    if (!par.exists(name)) begin
      fail("param", {"missing required parameter ", name});
      return 0.0;
    end
    return par[name];
  endfunction

  function automatic real opt(input string name, input real dflt);
    return par.exists(name) ? par[name] : dflt;
  endfunction

  // The whitespace-separated words of a line.
  function automatic void split(input string line, ref string words[$]);
    string w;
    words.delete();
    w = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (w != "") words.push_back(w);
        w = "";
      end else begin
        w = {w, string'(line[i])};
      end
    end
    if (w != "") words.push_back(w);
  endfunction

  // A decimal number as strtod reads it: sign, digits with at most one point, an
  // optional exponent; nothing else.
  function automatic bit is_number(input string s);
    int i, nd;
    i = 0;
    nd = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      nd = 0;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == s.len();
  endfunction

  // Reads the file; returns the number of errors (each also counted as an assertion).
  function automatic int load(input string fname);
    int fd, errs, lineno, cut;
    string line, name, val;
    string words[$];
    real v;
    errs = 0;
    lineno = 0;
    fd = $fopen(fname, "r");
    if (fd == 0) begin
      fail("param", {"cannot open parameter file ", fname});
      return 1;
    end
    while ($fgets(line, fd)) begin
      lineno++;
      cut = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin cut = i; break; end
      if (cut == 0) line = "";
      else if (cut > 0) line = line.substr(0, cut - 1);
      split(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2) begin
        fail("param", $sformatf("line %0d: not 'name value': %s", lineno, line));
        errs++;
        continue;
      end
      name = words[0];
      val = words[1];
      if (!is_number(val)) begin
        fail("param", $sformatf("line %0d: %s: '%s' is not a number", lineno, name, val));
        errs++;
        continue;
      end
      v = val.atoreal();
      if (!(is_required(name) || is_optional(name) || is_indexed(name))) begin
        fail("param", $sformatf("line %0d: unknown name %s", lineno, name));
        errs++;
        continue;
      end
      if (par.exists(name)) begin
        fail("param", $sformatf("line %0d: %s given twice", lineno, name));
        errs++;
        continue;
      end
      par[name] = v;
    end
    $fclose(fd);
    errs += check();
    return errs;
  endfunction

  // A whole number from lo to hi given as name's value, else -1 (and an assertion).
  function automatic int whole_in(input string name, input int lo, input int hi);
    real v;
    v = par[name];
    if (!(v == $floor(v) && v >= lo && v <= hi)) begin
      fail("param", $sformatf("%s = %g, not a whole number from %0d to %0d", name, v, lo, hi));
      return -1;
    end
    return int'(v);
  endfunction

  // A per-channel value at chan_sel (SI): NAME_chN at the channel if given, else the
  // linear interpolation in N between the nearest given channels on each side, else
  // the end one given, else NAME (else dflt if has_dflt, else an assertion).
  function automatic real resolve(input string name, input bit has_dflt, input real dflt);
    int lo, hi;
    string nm;
    lo = -1;
    hi = -1;
    if (chan_sel >= CH_LO && chan_sel <= CH_HI) begin
      nm = $sformatf("%s_ch%0d", name, chan_sel);
      if (par.exists(nm)) return par[nm];
      for (int n = chan_sel - 1; n >= CH_LO && lo < 0; n--)
        if (par.exists($sformatf("%s_ch%0d", name, n))) lo = n;
      for (int n = chan_sel + 1; n <= CH_HI && hi < 0; n++)
        if (par.exists($sformatf("%s_ch%0d", name, n))) hi = n;
      if (lo >= 0 && hi >= 0)
        return par[$sformatf("%s_ch%0d", name, lo)] +
               (par[$sformatf("%s_ch%0d", name, hi)] - par[$sformatf("%s_ch%0d", name, lo)]) *
               (chan_sel - lo) / real'(hi - lo);
      if (lo >= 0) return par[$sformatf("%s_ch%0d", name, lo)];
      if (hi >= 0) return par[$sformatf("%s_ch%0d", name, hi)];
    end
    if (par.exists(name)) return par[name];
    if (has_dflt) return dflt;
    fail("param", {"missing required parameter ", name});
    return 0.0;
  endfunction

  // Required names present, tables complete and in range.
  function automatic int check();
    int errs, n_before;
    bit any_q;
    n_before = n_assert;
    ring_k = int'(need("ring_points"));
    if (ring_k < 2 || ring_k > MAXK) begin
      fail("param", $sformatf("ring_points = %0d, not 2 to %0d", ring_k, MAXK));
      ring_k = 2;
    end
    // ring_band_only B: only band B's table is given; every other band's must be absent
    band_only = -1;
    if (par.exists("ring_band_only")) band_only = whole_in("ring_band_only", 0, NB - 1);
    for (int k = 0; k < ring_k; k++) begin
      ring_v[k] = need($sformatf("ring_vctl_v_%0d", k));
      if (k > 0 && ring_v[k] <= ring_v[k-1]) fail("param", "ring_vctl_v_k not increasing");
      for (int b = 0; b < NB; b++) begin
        ring_f[b][k] = 0.0;
        if (par.exists("ring_band_only") && b != band_only) begin
          if (par.exists($sformatf("ring_f_hz_%0d_%0d", b, k)))
            fail("param", $sformatf("ring_f_hz_%0d_%0d given with ring_band_only", b, k));
          continue;
        end
        ring_f[b][k] = need($sformatf("ring_f_hz_%0d_%0d", b, k));
        if (!(ring_f[b][k] > 1e8 && ring_f[b][k] < 1e11))
          fail("param", $sformatf("ring_f_hz_%0d_%0d = %g out of 0.1 to 100 GHz", b, k, ring_f[b][k]));
      end
    end
    // gt_code_only C: only code C's G_t is given; every other code's must be absent
    gt_only = -1;
    if (par.exists("gt_code_only")) gt_only = whole_in("gt_code_only", 0, NG - 1);
    for (int c = 0; c < NG; c++) begin
      gt[c] = 0.0;
      if (par.exists("gt_code_only") && c != gt_only) begin
        if (par.exists($sformatf("gt_a_per_s_%0d", c)))
          fail("param", $sformatf("gt_a_per_s_%0d given with gt_code_only", c));
        continue;
      end
      gt[c] = need($sformatf("gt_a_per_s_%0d", c));
      if (!(gt[c] > 0.0)) fail("param", $sformatf("gt_a_per_s_%0d is not positive", c));
    end
    // precharge levels: optional, each (prechg_model.sv asserts when pen needs a missing one)
    for (int p = 0; p < NP; p++) begin
      pre_ok[p] = par.exists($sformatf("prechg_v_%0d", p));
      pre_v[p] = pre_ok[p] ? par[$sformatf("prechg_v_%0d", p)] : 0.0;
    end
    // the trim's current steps: optional (prechg_model.sv asserts when tsu or tsd needs one)
    pre_up_ok = par.exists("prechg_step_up_v");
    pre_up = pre_up_ok ? par["prechg_step_up_v"] : 0.0;
    pre_dn_ok = par.exists("prechg_step_dn_v");
    pre_dn = pre_dn_ok ? par["prechg_step_dn_v"] : 0.0;
    // the main path's charge table
    any_q = 0;
    foreach (par[name])
      if (name == "qmain_code" || name == "qmain_points" ||
          (name.len() > 8 && name.substr(0, 7) == "qmain_c_") ||
          (name.len() > 8 && name.substr(0, 7) == "qmain_dt")) any_q = 1;
    has_table = any_q;
    if (has_table) begin
      q_k = par.exists("qmain_points") ? whole_in("qmain_points", 2, MAXQ) : -1;
      if (!par.exists("qmain_points")) fail("param", "missing qmain_points (the charge table is given in part)");
      q_code = par.exists("qmain_code") ? whole_in("qmain_code", 0, NG - 1) : -1;
      if (!par.exists("qmain_code")) fail("param", "missing qmain_code (the charge table is given in part)");
      if (q_k >= 2) begin
        for (int k = 0; k < q_k; k++) begin
          q_dt[k] = need($sformatf("qmain_dt_s_%0d", k)) * 1e12;
          q_c[k] = need($sformatf("qmain_c_%0d", k));
          if (k > 0 && !(q_dt[k] > q_dt[k-1])) fail("param", "qmain_dt_s_k not strictly increasing");
        end
        for (int k = q_k; k < MAXQ; k++)
          if (par.exists($sformatf("qmain_dt_s_%0d", k)) || par.exists($sformatf("qmain_c_%0d", k)))
            fail("param", $sformatf("qmain_*_%0d given beyond qmain_points = %0d", k, q_k));
        if (!(q_c[0] < 0.0 && q_c[q_k - 1] > 0.0))
          fail("param", "the charge table's ends must have the error's sign (qmain_c_0 < 0 < the last)");
      end
      if (gt_only >= 0 && q_code >= 0 && q_code != gt_only)
        fail("param", "gt_code_only and qmain_code differ: the table's code has no G_t");
    end else begin
      void'(need("q_sat_c"));
      void'(resolve("capture_early_s", 0, 0.0));
      void'(resolve("capture_late_s", 0, 0.0));
    end
    // the stopped ring's charge: q_stopped_c (or q_stopped_c_chN) with its gain code
    stop_code = -1;
    if (given_any("q_stopped_c") || par.exists("q_stopped_code")) begin
      if (!par.exists("q_stopped_code")) fail("param", "q_stopped_c is given without q_stopped_code");
      else if (!given_any("q_stopped_c")) fail("param", "q_stopped_code is given without q_stopped_c");
      else begin
        stop_code = whole_in("q_stopped_code", 0, NG - 1);
        if (gt_only >= 0 && stop_code >= 0 && stop_code != gt_only)
          fail("param", "gt_code_only and q_stopped_code differ: the stopped charge's code has no G_t");
      end
    end
    begin
      string req[$] = '{"vctl_min_v", "vctl_max_v", "pump_delay_s", "td_s", "dead_zone_s", "aid_i_a",
                        "div_delay_s", "r1_ohm", "c1_f", "c2_f", "r2_ohm", "c3_f"};
      foreach (req[i]) void'(need(req[i]));
    end
    if (n_assert == n_before) begin
      // the per-channel values at the channel in use
      eff.delete();
      eff["div_delay_s"] = resolve("div_delay_s", 0, 0.0);
      eff["td_s"] = resolve("td_s", 0, 0.0);
      eff["pump_delay_s"] = resolve("pump_delay_s", 0, 0.0);
      eff["gt_scale"] = resolve("gt_scale", 1, 1.0);
      if (given_any("ring_start_s")) eff["ring_start_s"] = resolve("ring_start_s", 0, 0.0);
      if (stop_code >= 0) eff["q_stopped_c"] = resolve("q_stopped_c", 0, 0.0);
      // a charge of 100 fC or more a cycle (some 40 times the saturated charges) is a unit slip
      foreach (par[name])
        if ((name == "q_stopped_c" || (name.len() > 12 && name.substr(0, 11) == "q_stopped_c_")) &&
            !(rabs(par[name]) < 1e-13))
          fail("param", $sformatf("%s = %g C: not a charge of one reference cycle", name, par[name]));
      if (!has_table) begin
        eff["capture_early_s"] = resolve("capture_early_s", 0, 0.0);
        eff["capture_late_s"] = resolve("capture_late_s", 0, 0.0);
      end
      if (!(par["vctl_min_v"] < par["vctl_max_v"])) fail("param", "vctl_min_v >= vctl_max_v");
      foreach (par[name])
        if (width_name(name)) begin
          if (!(par[name] >= 0.0 && par[name] < 1e-9))
            fail("param", $sformatf("%s = %g s: a width from 0 to 1 ns", name, par[name]));
        end else if (!signed_ok(name) && par[name] <= 0.0) fail("param", {name, " must be positive"});
      foreach (par[name])
        if (name.len() >= 15 && name.substr(0, 14) == "capture_early_s" && par[name] >= 0.0)
          fail("param", {name, " must be negative (before refd)"});
      if (!has_table) begin
        if (!(eff["capture_early_s"] < 0.0 && eff["capture_late_s"] > 0.0))
          fail("param", "the capture must hold refd (capture_early_s < 0 < capture_late_s)");
        for (int c = 0; c < NG; c++)
          if (!(lock_off_ps(c) > eff["capture_early_s"] * 1e12 && lock_off_ps(c) < eff["capture_late_s"] * 1e12))
            fail("param", $sformatf("the lock offset of code %0d (%.3f ps) lies outside the capture", c,
                                    lock_off_ps(c)));
      end
      if (eff["pump_delay_s"] + eff["td_s"] / 2 >= T_REF_PS * 1e-12 - 1e-10 ||
          eff["pump_delay_s"] - eff["td_s"] / 2 <= 0.0)
        fail("param", "the pump pulse must lie inside the reference cycle after refd");
      // the aid path's dead-zone creator delays dead_zone_s - pfd_offset_s (up) and
      // dead_zone_dn_s + pfd_offset_s (down; dead_zone_dn_s defaults to dead_zone_s):
      // both must be positive (aid_model.sv)
      if (!(par["dead_zone_s"] > opt("pfd_offset_s", PFD_OFFSET_DEFAULT_S) &&
            opt("dead_zone_dn_s", par["dead_zone_s"]) > -opt("pfd_offset_s", PFD_OFFSET_DEFAULT_S)))
        fail("param", "the dead zone must hold the aid PFD's balance point (dead_zone_s > pfd_offset_s > -dead_zone_dn_s)");
    end
    errs = n_assert - n_before;
    return errs;
  endfunction

  // ---------------------------------------------------------------- per channel, main path
  // a per-channel value at chan_sel (SI), resolved by check()
  function automatic real chv(input string name);
    if (eff.exists(name)) return eff[name];
    return need(name);
  endfunction

  function automatic real chps(input string name);   // seconds to ps
    return chv(name) * 1e12;
  endfunction

  // G_t at code c (A/s), times gt_scale at the channel; with gt_code_only, another code
  // is an assertion (code_range)
  function automatic real gt_of(input int c);
    if (gt_only >= 0 && c != gt_only) begin
      fail("code_range", $sformatf("gain code %0d in use, but only code %0d's G_t is given (gt_code_only)",
                                   c, gt_only));
      return gt[gt_only] * chv("gt_scale");
    end
    return gt[c] * chv("gt_scale");
  endfunction

  // the static offset that the main path holds at code c (ps): lock_offset_s_<c>, else
  // lock_offset_s, else 0 (sets without the charge table)
  function automatic real lock_off_ps(input int c);
    string nm;
    nm = $sformatf("lock_offset_s_%0d", c);
    if (par.exists(nm)) return par[nm] * 1e12;
    return opt("lock_offset_s", 0.0) * 1e12;
  endfunction

  // The main path's net charge (C) in a reference cycle whose nearest ring edge lies
  // dt_ps after refd, at gain code c (apd_pump_model.sv; model/README.md, "The main path").
  function automatic real q_main(input int c, input real dt_ps);
    real q, qsat, qdn;
    int k;
    if (has_table) begin
      if (dt_ps <= q_dt[0]) q = q_c[0];
      else if (dt_ps >= q_dt[q_k - 1]) q = q_c[q_k - 1];
      else begin
        k = 0;
        while (k < q_k - 2 && dt_ps > q_dt[k + 1]) k++;
        q = q_c[k] + (q_c[k + 1] - q_c[k]) * (dt_ps - q_dt[k]) / (q_dt[k + 1] - q_dt[k]);
      end
      // another code: the table's shape, scaled by G_t; gt_scale at the channel as well
      if (c != q_code) q = q * gt_of(c) / gt_of(q_code);
      return q * chv("gt_scale");
    end
    qsat = need("q_sat_c");
    qdn = opt("q_sat_dn_c", qsat);
    if (dt_ps >= chps("capture_early_s") && dt_ps <= chps("capture_late_s"))
      return clamp(gt_of(c) * (dt_ps - lock_off_ps(c)) * 1e-12 * T_REF_PS * 1e-12, -qdn, qsat);
    if (opt("apd_outside_up", 0.0) != 0.0) return qsat;
    return (dt_ps < 0.0) ? -qdn : qsat;
  endfunction

  // The charge of a cycle with the ring stopped (ren low: no edge, the ring node held
  // high). With q_stopped_c: the measured charge at the channel (its per-channel value;
  // measured at the channel's control voltage, so gt_scale does not multiply it) times
  // G_t(c) / G_t(q_stopped_code) at another code, as the PAC's code scales the pump's
  // amplitudes. Without it (sets written before the name): +q_sat_c, or the table's late
  // end. A set that gives one code's G_t only (gt_code_only, bench loop's) gives no scale
  // for another code while the ring is stopped (the logic's codes before its writes are
  // the registers' reset values): that code's charge then stands for every code, with no
  // assertion (a running ring still asserts).
  function automatic real q_stopped(input int c);
    if (stop_code >= 0) begin
      if (gt_only >= 0 || c == stop_code) return chv("q_stopped_c");
      return chv("q_stopped_c") * gt[c] / gt[stop_code];
    end
    if (has_table) return q_main((gt_only >= 0) ? q_code : c, q_dt[q_k - 1]);
    return need("q_sat_c");
  endfunction

  // ---------------------------------------------------------------- look-ups
  // Frequency of band b at control voltage v (Hz): linear between the table's points,
  // the end segments extended outside.
  function automatic real ring_hz(input int b, input real v);
    int k;
    k = 0;
    while (k < ring_k - 2 && v > ring_v[k+1]) k++;
    return ring_f[b][k] + (ring_f[b][k+1] - ring_f[b][k]) * (v - ring_v[k]) /
                          (ring_v[k+1] - ring_v[k]);
  endfunction

  function automatic real ps(input string name);   // seconds to ps
    return need(name) * 1e12;
  endfunction

  // ---------------------------------------------------------------- small functions
  function automatic real clamp(input real x, input real lo, input real hi);
    return (x < lo) ? lo : ((x > hi) ? hi : x);
  endfunction

  function automatic real rabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real rmax(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real rmin(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  // Charge that a current pulse of i (C/ps) from a to b (ps) has delivered by time t.
  function automatic real pulse_q(input real a, input real b, input real i, input real t);
    if (t <= a) return 0.0;
    return i * (rmin(t, b) - a);
  endfunction

endpackage
