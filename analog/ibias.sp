* ibias: self-biased current reference of Eclap (beta multiplier in weak inversion)
*
* Ports: en (high = on), vbn, vbp (bias outputs), vdd, vss.
*
* Outputs. vbn is the gate and drain of the unit NMOS diode Nm0 (nmos_rvt l=40n
* nfin=2) and vbp the gate and drain of the unit PMOS diode Nm7 (pmos_rvt l=40n
* nfin=2), each carrying the unit current I0 = 10 uA at typical. A block copies
* k x I0 with nfin=2k (or m=k), l=40n, gate on vbn (source vss) or vbp (source vdd).
*
* Core (Nm1-Nm4, R1). A beta multiplier: Nm1 (nfin=16) diode, Nm2 eight times as
* wide (nfin=128) with R1 in its source, PMOS mirror Nm3/Nm4 (nfin=32 each). The
* devices are wide enough that they sit in weak inversion at 10 uA, so the voltage
* across R1 is n*UT*ln(8), about 66 mV at 25 C, and the core current is
* n*UT*ln(8)/R1: it moves as 1/rscale (the PAC gain then tracks R1 of the loop
* filter) and rises with absolute temperature. Weak inversion also keeps the
* saturation voltages near 4 UT, which the 0.665 V supply of the slow corner needs:
* under the PMOS diode (0.33 V) Nm2 keeps about 0.2 V. Lengths of 50n/75n: the kit's
* output conductance hardly falls with length beyond that (about 3 % per 100 mV from
* l=40n to l=600n), so longer devices would buy area and no supply rejection.
* R1 = 6.35k sets I0 = 10 uA at typical.
*
* Output copies. Nm5 (a copy of Nm4) feeds the unit NMOS diode (vbn); Nm6 (a copy
* of Nm1) pulls I0 from the unit PMOS diode (vbp). The core is kept apart from the
* unit diodes so that it can be sized for weak inversion while the outputs keep the
* project's unit devices. Nm6 has the least headroom of the block: vdd minus the
* PMOS diode's 0.47-0.50 V, about 0.16 V at the slow corner.
*
* Decoupling. Ncn (NMOS, l=1u nfin=10 m=8, about 120 fF) on vbn and Ncp (PMOS, same
* size, about 140 fF) on vbp: with the diodes' 1/gm (7.6k at vbn, 9.6k at vbp) these
* put the nodes' corner near 150 MHz, so kicks from switched mirrors fade within a
* nanosecond and the reference noise is filtered. Each capacitor's drain reaches
* its rail through a 1-ohm strap (Rcn, Rcp): with drain and source on one node the
* kit's device gives ngspice a singular matrix. The straps are a simulator aid, not
* part of the circuit that would be drawn (drain and source on the rail directly);
* they carry no DC current and add 1 ohm in series with the decoupling.
*
* Start-up (Nsa-Nsd, Nss). st = NOR(vbn, enb): while en is high and vbn is low,
* st is high and Nss pulls the PMOS gate pb down, which starts the core. Once vbn
* is up, Nsc pulls st to vss and Nss is off; the only static current left is the
* subthreshold leak of the long PMOS pair Nsa/Nsb (l=100n nfin=1, gate at vbn),
* 36-75 nA over the three corners (trial operating points outside signoff).
*
* Shutdown. en low: Nsd1/Nsd2 hold nb and vbn at vss, Nsd3/Nsd4 hold pb and vbp at
* vdd, the start-up is disabled by enb; the block draws only leakage.
* Nie/Npe: the enable inverter (enb).
*
* Figures of bench bias (`signoff sim signoff/eclap.toml bias --corner tt|ss|ff`;
* schematic with estimated wire loads, 20 fF on each output; I0 is the current of a
* unit NMOS mirror into 0.35 V, I0p that of a unit PMOS mirror into 0.35 V):
*             I0 (uA) I0p     vbn (V) vbp     I0 over vdd -/+5 %   supply   start
*   tt        10.02   9.68    0.441   0.227   9.83 / 10.19 uA      41 uA    5.3 ns
*   ss        11.30  10.20    0.473   0.157  10.92 / 11.60 uA      48 uA    5.4 ns
*   ff         9.32   9.29    0.420   0.280   9.16 /  9.47 uA      38 uA    5.3 ns
* (start: from the start of a 1 ns supply ramp to within 2 % of the settled I0;
* from en rising, 4.2-4.7 ns.) With en low: vbn below 32 uV, vbp at vdd, 1.5 nA
* (31 nA at the slow corner, 125 C). I0 is proportional to absolute temperature
* over R1: at tt it is 7.84 uA at -40 C and 13.40 uA at 125 C (same bench, --at
* temp=-40 and temp=125); the slow corner's higher I0 is that PTAT term (398 K
* against 298 K) less the 15 % higher R1.

.subckt ibias en vbn vbp vdd vss
* enable inverter
Nie enb en vss vss nmos_rvt l=20n nfin=2
Npe enb en vdd vdd pmos_rvt l=20n nfin=2
* beta-multiplier core
Nm1 nb nb vss vss nmos_rvt l=50n nfin=16
Nm2 pb nb ns vss nmos_rvt l=50n nfin=128
R1 ns vss {6.35k*rscale}
Nm3 pb pb vdd vdd pmos_rvt l=75n nfin=32
Nm4 nb pb vdd vdd pmos_rvt l=75n nfin=32
* output copies into the unit diodes
Nm5 vbn pb vdd vdd pmos_rvt l=75n nfin=32
Nm0 vbn vbn vss vss nmos_rvt l=40n nfin=2
Nm6 vbp nb vss vss nmos_rvt l=50n nfin=16
Nm7 vbp vbp vdd vdd pmos_rvt l=40n nfin=2
* shutdown
Nsd1 nb enb vss vss nmos_rvt l=20n nfin=2
Nsd2 vbn enb vss vss nmos_rvt l=20n nfin=2
Nsd3 pb en vdd vdd pmos_rvt l=20n nfin=2
Nsd4 vbp en vdd vdd pmos_rvt l=20n nfin=2
* start-up: st = NOR(vbn, enb) pulls pb down while the core is off
Nsa sx enb vdd vdd pmos_rvt l=100n nfin=1
Nsb st vbn sx vdd pmos_rvt l=100n nfin=1
Nsc st vbn vss vss nmos_rvt l=20n nfin=1
Nsd st enb vss vss nmos_rvt l=20n nfin=1
Nss pb st vss vss nmos_rvt l=20n nfin=2
* MOS decoupling of the outputs; the drain reaches the rail through a 1-ohm strap
* (a MOS capacitor with drain and source on one node gives ngspice a singular
* matrix with this kit's models)
Ncn cxn vbn vss vss nmos_rvt l=1u nfin=10 m=8
Rcn cxn vss {1*rscale}
Ncp cxp vbp vdd vdd pmos_rvt l=1u nfin=10 m=8
Rcp cxp vdd {1*rscale}
* estimated wire loads
C1 enb vss {cwire}
C2 nb vss {cwire}
C3 pb vss {cwire}
C4 ns vss {cwire}
C5 vbn vss {cwire}
C6 vbp vss {cwire}
C7 sx vss {cwire}
C8 st vss {cwire}
C9 cxn vss {cwire}
C10 cxp vss {cwire}
.ends ibias
