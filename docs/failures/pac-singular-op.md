# pac: singular operating point (MOS capacitors and held nodes)

Symptom. Runs of the pacpump bench (schematic with estimated wire loads, tt, earlier
versions of pac and pump) printed "Warning: singular matrix: check node
n.xpac.ncpp#di" (also ncpl#t, ncv#t, and in the pump ncvn#t, ncvp#t) while finding
the operating point, then needed dynamic gmin stepping. The loop bench reads
"singular matrix" as a failed run, so it could not use this PAC.

Cause. Two things. (1) A MOS capacitor with drain, source and bulk on one node
(Ncpp: vdd vp vdd vdd) leaves the model's inner drain and thermal nodes without DC
conductance. A 1-ohm strap on the drain cured it for NMOS capacitors that are on,
not for PMOS capacitors with their channel on vdd (pmos_slvt, lvt, rvt, l=40n to 1u
all tried), nor reliably for decoupling devices whose gate sits low. (2) vp and vn
have no DC path while the reset and steering switches are off.

Fix. The decoupling of pl, vr (pac) and vcn, vcp (pump) is ideal capacitors
({C*cscale}), as the conventions allow. Cp, which must be a MOS capacitor, is two
nmos_slvt devices per node with the channel strapped by 1 ohm: one with its gate on
the node and its channel on vss, one with its gate on vdd and its channel on the
node (this replaces the PMOS one and likewise falls with the node voltage, so Cp
stays flat). vp and vn reach the reset level vr through 100 MOhm resistors (Rkp,
Rkn), and the pump's held input gates reach vp, vn likewise. A first version used
leaking transistors for this in the PAC (nmos_slvt, about 1e-8 S) and none in the
pump; once the pump had its track and hold, the operating point failed outright at
ff (-40 C): gmin and source stepping failed after "singular matrix ...
n.xpac.ncpn#t", because the held gates vpi, vni had no DC path while pul was low.
A leaking rvt transistor there (about 1e-10 S) was not enough; the 100 MOhm
resistors (1e-8 S) on both held pairs fixed it. In the
final pacpump runs the only singular-matrix warnings left name ibias's decoupling
devices (xib.ncp, xib.ncn), which belong to ibias.
