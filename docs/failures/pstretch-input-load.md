# pstretch: its input load moves the aid pump's charge near w_q by far more than 5 %

Symptom. The stretcher must load the dead-zone creator's output so little that the aid
pump's charge at w_q (the narrowest upd or dnd that moves 0.1 fC) moves by less than
5 %. Scratch decks with two copies of the creator, the aid pump and the hand-over gate
on the same up2/dn2 and bias, one copy with the stretchers on its outputs (one ladder of
pulse pairs, so both copies see the same times and the same bias; offsets 0.5 ps
apart; the working tree after commit b9c7fc5, ngspice outside signoff, schematic): at
the pair nearest 0.1 fC the charge with the stretcher was 0.062 against 0.111 fC (ss,
up, offset 18 ps: -44 %), 0.053 against 0.122 fC (ss, down, 30 ps: -56 %), 0.039
against 0.098 fC (ff, down, 29 ps: -61 %), 0.128
against 0.183 fC (tt, up, 17.5 ps: -30 %), 0.170 against 0.256 fC (tt, down, 29 ps:
-34 %, the same input stage with an 8-fin output PMOS); one pair further from the edge
-18 % (ff, down, 0.313 against 0.383 fC) and -14.5 % (tt, down, 0.424 against 0.495 fC).
upd's peak fell by 7 to 24 mV and its width by 0.03 to 0.25 ps.

Cause. Near the dead zone's edge the pump's charge rises from nothing to 0.3 fC within
about 1 ps of pulse width (0.25 to 0.5 fC a ps), so any load that delays upd's edge by
tens of femtoseconds moves the charge at 0.1 fC by tens of percent. The stretcher's
input is an lvt 2-fin NMOS and a 1-fin PMOS (cin_ff 0.16 fF at tt, bench pstretch), and
the set device's drain, sb, falls at once, which couples back into upd through its
gate-drain capacitance.

Tried. The set device as one fin (lvt, then slvt) with a weak keeper in place of the
in-gated PMOS: the charge moved by -9 to -10 % at tt (down, 29 ps; 0.229 to 0.233
against 0.256 fC), but the cell then fired only from 7.1 ps at ff (dnd), against a w_q
of 9.0 ps there, 1.8 ps of margin against 3.5 to 4.5 ps with the 2-fin set device.

Not fixed. The cell keeps the 2-fin set device, whose margin against w_q is the larger
at every corner; the 5 % bound at w_q is not met by either. What the load does to the
loop is a shift of the aid pump's first charge by 0.1 to 0.2 ps of offset (0.05 ps with
the 1-fin device), against dead-zone margins of 10.9 ps and more to the capture
(analog/dzc.sp). A fix needs less load than one transistor gate on the creator's output
(for instance a tap on a node of the creator that the pump does not see) and is open.
