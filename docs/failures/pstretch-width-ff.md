# pstretch: the first delay line gave 72 ps at ff

Symptom. The first pulse stretcher (the same set-hold gate, its delay line six 1-fin
inverters with 4-fin NMOS capacitors on five nodes) gave outputs of 96.5 ps at tt but
71.55 to 71.61 ps at ff for every input from its minimum to 2 ns (scratch deck: the cell
driven by a replica of the dead-zone creator's output stage, 5 fF on its output, ngspice
outside signoff, the working tree after commit b9c7fc5; schematic). That is above the
70 ps that the cell must give at every corner by 1.6 ps only, with no room for mismatch
or the doubled wire loads.

Cause. The reset is a gate delay, 0.74 times its tt value at ff, and the line had been
sized at tt.

Fix. 8-fin capacitors: 84.5 ps at ff, 112.8 ps at tt and 155.2 ps at ss with the
cell's 4-fin output PMOS (scratch decks of the creator, the aid pump, the hand-over gate
and this cell, the same commit), still ending far inside the 1.5 ns after the input's
end; bench pstretch gives the cell's figures at each corner (analog/pstretch.sp). With
the output PMOS at 6 and 8 fins as well (a larger load on ob, which is part of the
delay), 6-fin and 8-fin capacitors gave 83.6 and 94.1 ps at ff in the first scratch
deck.
