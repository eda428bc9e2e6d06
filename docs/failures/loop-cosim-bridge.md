# loop: the logic's d_cosim bridge read one bit wrong and started the ring 1 ns late

Symptom. Two probe decks of the logic alone (the RTL built by `ngspice vlnggen` with
Verilator, d_cosim with adc and dac bridges, a 250 MHz ref_buf from a PWL source;
ngspice 45 outside signoff, in the working tree after commit f91cb23):
- with reg_addr at ID (0xF), reg_rdata read 0x6C in place of 0xEC: its top bit, bit
  32 of the wrapper's 33-bit output vector, stayed low;
- ren rose 1.02 ns after the ref_buf edge that clocks it, a quarter of a reference
  period, where a flop's output comes some 20 ps after its clock.

Cause. ngspice's Verilator shim (scripts/src/verilator_shim.cpp of ngspice 45) maps an
element's nodes to a vector's bits from the most significant down and tests each
bit with a C int mask, `1 << i`, which is undefined from i = 32 on: a vector holds at
most 32 bits. And d_cosim's own output delay (its `delay` parameter) is 1 ns by
default.

Fix. The wrapper (rtl/eclap_ctrl_cosim.sv) has a 31-bit output vector: lol and
cal_err are left out and read in STATUS through reg_rdata. The model card sets
delay = 20 ps (about the clock-to-output of the kit's flops at typical), stated with
the bridges' thresholds and edges in benches/loop_logic.py; bench loop lists the
nodes from the top bit (loop_logic.IN_BITS, OUT_BITS, with a test). In the same probe
deck after the fix: ID read 0xEC, and ren rose 31.5 ps after the ref_buf edge (1 ps
adc, 20 ps d_cosim, half the dac's 20 ps edge).
