# pfd: the reset fought the precharge and left the down side set

Symptom. The first aid PFD (scratch deck, tt, reference and divider edges from
sources): as soon as the divider edge came more than about 100 ps after the
reference edge, dn2 stayed high from one cycle to the next and the aid pump sank
about 70 fC a cycle, the wrong sense.

Cause. Each side's node x was precharged by one PMOS gated by its input, and the
reset pulled x low with an NMOS. The divider's output is a pulse one ring period
wide; when the reset came after that pulse had ended, the precharge PMOS was on and
the reset NMOS fought it: x stopped near 0.25 V, the pull-up of y (gate x) was too
weak to clear y in the reset's time, and y was left near 0.4 V, set again by the
next divider edge.

Fix. A PMOS gated by rst in series with the precharge PMOS (Nu8, Nd8): the reset
never fights the precharge, so a side clears whether its input is still high or
already low. With it the widths follow the offset one for one from -120 to +280 ps
(scratch deck, tt).
