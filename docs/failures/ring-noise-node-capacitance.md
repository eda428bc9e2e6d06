# ring (noise study): the node capacitance that sets q_max

Symptom. The phase-noise study (studies/ring_noise.py) normalises each node's ISF by
q_max = C vdd and sizes its kicks at 0.5 % of it. Its first reading of C, a 1 V ac at
1 GHz on the node's holding source with every other node of the ring held (tt, band
4, schematic), gave n1 and n2 295 fF, and s1 a negative capacitance (-17.9 fF at one
instant, -16.6 at another, +2.3 to +5.8 at the rest).

Cause. Two. Holding every node also held the plates of the switched-off band
capacitors (d10, d11, d13 and d20, d21, d23 in band 4), so all four bits counted in
full on n1 and n2, where the switched-off ones float in series with their plates. And
s1's enable device Ne1 has its gate on ren, which the deck does not hold: ren is
driven by a kit INVx1 whose output pole lies near 1 GHz against Ne1's gate, so at
1 GHz Ne1's transconductance from a lagging gate reads as a negative capacitance. x1
read 28 fF at 1 GHz, 5.2 fF at 100 GHz. The other nodes read the same from 1 GHz to
1 THz.

Fix. The capacitance decks leave the floating plates unheld (a node on which every
transistor has its gate tied off in this band, Ring.floating), and read at 100 GHz
(CAP_FREQ), where s1 reads 2.56 fF and 2.63 fF at 1 THz. n1 and n2 now read 118 and
119 fF (40 fF fixed, bit 2's 61.5 fF, the devices and the floating bits in series),
ring 14.2 fF. The noise decks still hold every node (each device's noise needs its
terminals at the instant's values). q_max only scales Gamma and the kick size; L(f)
does not depend on it.
