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
  // defaults of the aid PFD's optional names: analog/pfd.sp's header at tt (bench
  // aidzone, schematic): t_rst 46.4 ps, up2 and dn2 equally wide at +1.7 ps
  localparam real PFD_RST_DEFAULT_S    = 46.4e-12;
  localparam real PFD_OFFSET_DEFAULT_S = 1.7e-12;

  // ---------------------------------------------------------------- values
  real par[string];        // every name of the file, SI units
  int  ring_k;             // points in the ring's table
  real ring_v[MAXK];       // V
  real ring_f[NB][MAXK];   // Hz
  real gt[NG];             // A/s
  real pre_v[NP];          // V

  // ---------------------------------------------------------------- assertions
  int n_assert = 0;

  function automatic void fail(input string name, input string msg);
    n_assert++;
    if (n_assert <= 20) $display("ASSERT %s: %s (t = %.3f ns)", name, msg, $realtime / 1000.0);
  endfunction

  // ---------------------------------------------------------------- the file
  function automatic bit is_required(input string name);
    if (name inside {"ring_points", "vctl_min_v", "vctl_max_v", "q_sat_c", "capture_early_s",
                     "capture_late_s", "pump_delay_s", "td_s", "dead_zone_s", "aid_i_a", "div_delay_s", "r1_ohm", "c1_f",
                     "c2_f", "r2_ohm", "c3_f"}) return 1;
    return 0;
  endfunction

  // window_early_s and window_late_s: accepted (sets written while they were required
  // carry them) and not read; the APD's output outside its capture has the error's sign
  // wherever the ring edge lies (apd_pump_model.sv), so the model needs no window
  function automatic bit is_optional(input string name);
    return name inside {"prechg_r_ohm", "ring_start_s", "apd_outside_up", "pfd_offset_s",
                        "pfd_rst_s", "vctl_init_v", "refd_delay_s", "pfd_reset_by_aen",
                        "window_early_s", "window_late_s", "dead_zone_dn_s"};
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

  // Required names present, tables complete and in range.
  function automatic int check();
    int errs, n_before;
    n_before = n_assert;
    ring_k = int'(need("ring_points"));
    if (ring_k < 2 || ring_k > MAXK) begin
      fail("param", $sformatf("ring_points = %0d, not 2 to %0d", ring_k, MAXK));
      ring_k = 2;
    end
    for (int k = 0; k < ring_k; k++) begin
      ring_v[k] = need($sformatf("ring_vctl_v_%0d", k));
      if (k > 0 && ring_v[k] <= ring_v[k-1]) fail("param", "ring_vctl_v_k not increasing");
      for (int b = 0; b < NB; b++) begin
        ring_f[b][k] = need($sformatf("ring_f_hz_%0d_%0d", b, k));
        if (!(ring_f[b][k] > 1e8 && ring_f[b][k] < 1e11))
          fail("param", $sformatf("ring_f_hz_%0d_%0d = %g out of 0.1 to 100 GHz", b, k, ring_f[b][k]));
      end
    end
    for (int c = 0; c < NG; c++) begin
      gt[c] = need($sformatf("gt_a_per_s_%0d", c));
      if (!(gt[c] > 0.0)) fail("param", $sformatf("gt_a_per_s_%0d is not positive", c));
    end
    for (int p = 0; p < NP; p++) pre_v[p] = need($sformatf("prechg_v_%0d", p));
    begin
      string req[$] = '{"vctl_min_v", "vctl_max_v", "q_sat_c", "capture_early_s",
                        "capture_late_s", "pump_delay_s", "td_s", "dead_zone_s", "aid_i_a", "div_delay_s", "r1_ohm", "c1_f",
                        "c2_f", "r2_ohm", "c3_f"};
      foreach (req[i]) void'(need(req[i]));
    end
    if (n_assert == n_before) begin
      if (!(par["vctl_min_v"] < par["vctl_max_v"])) fail("param", "vctl_min_v >= vctl_max_v");
      if (!(par["capture_early_s"] < 0.0 && par["capture_late_s"] > 0.0))
        fail("param", "the capture must hold refd (capture_early_s < 0 < capture_late_s)");
      foreach (par[name])
        if (name != "capture_early_s" && name != "window_early_s" && name != "window_late_s" &&
            name != "pfd_offset_s" &&
            name != "vctl_init_v" && name != "apd_outside_up" &&
            name != "pfd_reset_by_aen" && par[name] <= 0.0)
          fail("param", {name, " must be positive"});
      if (par["pump_delay_s"] + par["td_s"] / 2 >= T_REF_PS * 1e-12 - 1e-10 ||
          par["pump_delay_s"] - par["td_s"] / 2 <= 0.0)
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
