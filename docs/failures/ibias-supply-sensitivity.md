# ibias: unit current moved too much with the supply

**Symptom.** The first beta-multiplier core (NMOS nfin=8 and nfin=32 at l=150n, PMOS
nfin=16 at l=150n, R = 6k to 9k) moved the unit NMOS mirror's current by about
+/-4 % at typical and +/-8 % at the slow corner when vdd moved by +/-5 %, and the vbp
copy fell about 10 % short at the slow corner. (Trial decks outside signoff, kit
models at tt/ss/ff, schematic with estimated wire loads.)

**Cause.** At 10 uA those devices sat in moderate inversion (Vgs about 0.42 V), so
their saturation voltages were 0.1 V or more. The PMOS copy that feeds the vbn diode
has only vdd - vbn, about 0.26 V (0.21 V at the slow corner), and the NMOS copy that
feeds the vbp diode has vdd minus 0.47-0.50 V; both worked near the edge of
saturation, where the output conductance is several times larger. Length did not
help: in this kit's models the drain current of a saturated device rises about 3 %
per 100 mV at every length from l=40n to l=600n.

**Fix.** The core runs in weak inversion (NMOS nfin=16 and nfin=128 at l=50n, PMOS
nfin=32 at l=75n, R1 = 6.35k): the saturation voltages fall to about 4 UT and the
voltage across R1 becomes n UT ln 8, so the current is also a true 1/R. The bench
bias at tt (`signoff sim signoff/eclap.toml bias --corner tt`) gives
i0_supply_pct = 3.6 % over the whole +/-5 % (about +/-1.8 %).
