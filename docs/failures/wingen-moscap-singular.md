# wingen: MOS capacitors with drain and source on one node

Symptom. The first wingen had its timing capacitors as NMOS with drain, source and
bulk on vss. ngspice printed "singular matrix: check node ...#di" (and "#t") on
those devices while looking for an operating point, then failed at -40 C.

Cause. With drain and source on one node the kit's model, through OSDI, leaves
internal nodes without a DC path (the bias reference and the PAC met the same).

Fix. The drains of all of wingen's MOS capacitors go to one strap node, cst, that
reaches vss through a 1-ohm resistor {1*rscale}; sources and bulks stay on vss.
