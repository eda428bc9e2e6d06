# logic: the band, gain and precharge codes were multiplexers of registers

Symptom. b, g and p left eclap_ctrl as multiplexers (OVR chooses BAND_SET, GAIN_SET,
PRE_SET or the sequencer's code; rtl/eclap_ctrl.sv on commit 0e07055), not as
registers. A write of OVR switches the select while the two inputs differ in several
bits, and the sequencer's code and its override can change on the same edge; after
synthesis such a multiplexer can pass a mixed code for a moment to the ring's band
bank, the PAC's gain legs or the precharge ladder (a band or a ladder tap that
neither side asked for). No run showed it (the RTL simulation has no gate delays);
the design did not exclude it.

Cause. The header allowed "a register or a multiplexer of registers" at the outputs.

Fix. b, g and p are registered in eclap_ctrl on ref_buf, one edge after the choice,
reset asynchronously with the rest of the ref_buf domain to the sequencer's reset
codes (band 0, gain code 0, precharge P_MID); every output to the analog blocks is now
a register. GUARD_CYCLES (4) still covers the band code's register and the div count's
synchroniser before a band-search window opens. Bench logic's check codes_registered
(each code still the kept one half a cycle after the OVR write's edge, forced one edge
later, no code change off a ref_buf rising edge) fails on the multiplexers (b 9, g 30,
p 3 at once, tt_nominal/24, model) and passes on the registers; bench reset has 0
unknown outputs with them.

Effect on the model runs. With the codes one edge later the model's runs move by a
cycle, and where two bands or two codes lie at a near tie of the counts the choice
moves with it (ff_fast/28: band 11 at 7.266 GHz in place of band 12 at 6.749 GHz,
for 7.0 GHz; the gain codes of seven cases by one code; ff_fast/20's listed miss now
code 7 from dC 32, where it was code 6 from dC 33); every band, gain and precharge
check passes as before but that listed one (`signoff sim signoff/eclap.toml logic
--corner tt -j 1 --out build/signoff/logic_w5`, working tree after commit 0e07055;
model).
