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
* Mismatch: every matched device drawn as several instances. With the
* specification's 12 mV one-sigma threshold offset on each transistor instance, the
* core's current hangs on the threshold differences of Nm1/Nm2 and of the mirror
* Nm3/Nm4 against the 66 mV across R1, and the outputs are weak-inversion copies
* (Nm5 of Nm4, Nm6 of Nm1), where 1 mV moves a current by about 3 %. Drawn as one
* instance each, the unit current spread over 20 seeds (the former, order-keyed
* draw) as 3.2 to 24.8 uA at tt
* (I0 into 0.35 V; I0p 1.1 to 25.4 uA), and the PAC and the pump, which take their
* currents and the PAC's reset level from vbp and vbn, lost up to 98 % of the main
* path's gain in the seeds with the lowest I0p (docs/failures/detpump-seeds-without-zero.md).
* So each device is drawn as parallel instances of the same length whose fins add up
* to the device's (BSIM-CMG scales by fins, so the nominal circuit is the same: I0
* 10.022 uA, I0p 9.682 uA at tt before and after): Nm1 and Nm6 as 16 one-fin
* instances, Nm2 as 16 of 8 fins, Nm3, Nm4 and Nm5 as 16 of 2 fins, the unit diodes
* Nm0 and Nm7 as 2 of 1 fin. Each instance has its own offset, as a drawn wide device
* averages over its fins. One sigma of I0 (of I0p) over seeds 1 to 20, the block
* alone, a unit mirror without mismatch reading each output into 0.35 V (operating
* points of hand decks that draw the offsets by benches/mismatch.py's former,
* order-keyed draw, one generator a seed in netlist order, before the draw was keyed
* by the instance's name; outside signoff; schematic):
*               one instance each   8 a device       16 a device (drawn)
*   tt 25 C     55 % (96 %)         25 % (30 %)      15 % (16 %)
*   ss 125 C    -                   16 % (16 %)       9 % ( 9 %)
*   ff -40 C    -                   35 % (42 %)      20 % (23 %)
* What remains is mostly the unit diodes Nm0 and Nm7 (two one-fin instances, so
* about 8.5 mV against the copies of every block) and the core's threshold
* differences (about 4 mV each against 66 mV). 100 of the block's 113 transistors
* are these instances.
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
Nm1_1 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_2 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_3 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_4 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_5 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_6 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_7 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_8 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_9 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_10 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_11 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_12 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_13 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_14 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_15 nb nb vss vss nmos_rvt l=50n nfin=1
Nm1_16 nb nb vss vss nmos_rvt l=50n nfin=1
Nm2_1 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_2 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_3 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_4 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_5 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_6 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_7 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_8 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_9 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_10 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_11 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_12 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_13 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_14 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_15 pb nb ns vss nmos_rvt l=50n nfin=8
Nm2_16 pb nb ns vss nmos_rvt l=50n nfin=8
R1 ns vss {6.35k*rscale}
Nm3_1 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_2 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_3 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_4 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_5 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_6 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_7 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_8 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_9 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_10 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_11 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_12 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_13 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_14 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_15 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm3_16 pb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_1 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_2 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_3 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_4 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_5 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_6 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_7 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_8 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_9 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_10 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_11 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_12 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_13 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_14 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_15 nb pb vdd vdd pmos_rvt l=75n nfin=2
Nm4_16 nb pb vdd vdd pmos_rvt l=75n nfin=2
* output copies into the unit diodes
Nm5_1 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_2 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_3 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_4 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_5 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_6 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_7 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_8 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_9 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_10 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_11 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_12 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_13 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_14 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_15 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm5_16 vbn pb vdd vdd pmos_rvt l=75n nfin=2
Nm0_1 vbn vbn vss vss nmos_rvt l=40n nfin=1
Nm0_2 vbn vbn vss vss nmos_rvt l=40n nfin=1
Nm6_1 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_2 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_3 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_4 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_5 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_6 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_7 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_8 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_9 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_10 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_11 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_12 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_13 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_14 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_15 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm6_16 vbp nb vss vss nmos_rvt l=50n nfin=1
Nm7_1 vbp vbp vdd vdd pmos_rvt l=40n nfin=1
Nm7_2 vbp vbp vdd vdd pmos_rvt l=40n nfin=1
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
