// eclap_ctrl_cosim: eclap_ctrl with one input vector and one output vector, for
// ngspice's d_cosim with Verilator (bench loop). Verilator reorders the ports of a
// module, so the bridge sees the two vectors only; the d_cosim shim of ngspice 45
// maps its nodes to a vector's bits from the most significant down and builds each
// bit's mask as a C int (1 << i), so a vector holds at most 32 bits: lol and cal_err
// are left out of the output vector (the bench reads both in STATUS through
// reg_rdata; the IP's lol and cal_err pins are not loaded in bench loop), and so are
// tsd and tsu, the gain trim's current steps: bench loop's starts are bypass starts
// with the trim's codes loaded (no trim runs), and its deck ties the IP's pins low.
// Bit order, least significant first (the deck lists the nodes from the top bit):
//   in[0] ref_buf, in[1] rst_n, in[2] div, in[3] upd, in[4] dnd, in[5] reg_we,
//   in[9:6] reg_addr, in[17:10] reg_wdata                                  (18 bits)
//   out[3:0] b, out[8:4] g, out[12:9] p, out[13] pen, out[18:14] m, out[19] ren,
//   out[20] den, out[21] aen, out[22] lock, out[30:23] reg_rdata            (31 bits)
`timescale 1ps/1fs
module eclap_ctrl_cosim (
  input  logic [17:0] in,
  output logic [30:0] out
);
  /* verilator lint_off UNUSEDSIGNAL */
  logic lol_unused, cal_err_unused;   // in STATUS (reg_rdata)
  logic tsd_unused, tsu_unused;       // the trim's steps: bench loop starts bypassed, no trim
  /* verilator lint_on UNUSEDSIGNAL */
  eclap_ctrl u_ctrl (
    .ref_buf(in[0]), .rst_n(in[1]), .div(in[2]), .upd(in[3]), .dnd(in[4]),
    .reg_we(in[5]), .reg_addr(in[9:6]), .reg_wdata(in[17:10]),
    .reg_rdata(out[30:23]),
    .b(out[3:0]), .g(out[8:4]), .p(out[12:9]), .pen(out[13]), .tsd(tsd_unused), .tsu(tsu_unused), .m(out[18:14]),
    .ren(out[19]), .den(out[20]), .aen(out[21]), .lock(out[22]), .lol(lol_unused),
    .cal_err(cal_err_unused));
endmodule
