# prechg: leakage into the filter node with pen low

**Symptom.** With pen low, the first precharge designs put 1.5 to 3.8 nA into (or
drew it from) a node held at 0.1 to 0.6 V at the slow corner (125 C), against the
1 nA allowed; 0.05 nA at typical. (Trial decks outside signoff, schematic.)

**Cause.** The leak was the output switch, set by what held its far side. With the
ladder's bottom resistor tied to vss, the tree and m sat at 0 V, so the switch's
NMOS had Vgs = 0 and its full off current flowed for any node voltage above about
0.1 V. With the ladder switched off at both ends it floated to wherever the end
switches' leaks balanced: 0.63 V at the slow corner (the top PMOS leaks most when
hot), which left the output PMOS only 30 mV from on. A node near 0.6 V is only 65 mV
below the slow corner's 0.665 V supply, so a PMOS held off by vdd on its gate always
leaks a little there.

**Fix.** The ladder is switched at both ends, and a diode-connected NMOS (Nld,
nfin=1) from its bottom to vss holds the floating ladder, tree and m at 0.1-0.2 V.
The output NMOS then always has its gate at least 0.1 V below its source, and the
output PMOS is kept small (nfin=4, the NMOS nfin=12). The bench bias gives
prechg_leak_na = 0.05 nA at tt (`signoff sim signoff/eclap.toml bias --corner tt`);
the ss and ff figures are in the block's header.
