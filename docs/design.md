# Eclap design notes: conventions, interfaces and the timing plan

This note fixes what every block file, bench and script of Eclap keeps to. The
specification's limits are in `signoff/eclap.limits.toml`; this note adds the
project's own choices.

## Conventions of every block file (analog/BLOCK.sp)

- One `.subckt` a file, named as the block, with the ports listed below. The
  header comment gives the topology and the reason for each size.
- Transistors are the kit's BSIM-CMG devices, written with names that start with
  `N` (`Nm1 d g s b nmos_rvt l=20n nfin=4`); models `nmos_lvt|rvt|slvt` and
  `pmos_lvt|rvt|slvt`. `m=` multiplies a device. Bulk: NMOS to `vss`, PMOS to `vdd`.
- Kit standard cells may be used where a gate is just a gate
  (`Xg1 vss vdd a y INVx1_ASAP7_75t_R`, with the kit's port order, VSS VDD first).
- Resistors and capacitors are ideal and written `{R*rscale}` and `{C*cscale}`;
  the corners spread `rscale` and `cscale` by 15% either way. The MOS capacitor of
  the PAC is a transistor, not an ideal C.
- Every local net of a block (each node that is not a supply) carries the estimated
  wire load `C<n> net vss {cwire}`. `cwire` is a global parameter that every deck
  defines: 0.15 fF (`.param cwire=0.15f`), doubled to 0.30 fF by the wire-load margin
  run. Port nets carry their load in the block that drives them.
- No ideal source, switch, delay, amplifier or behavioural element in or between the
  blocks: no B, E, F, G, H sources, no XSPICE, no `.model sw`.
- Bias currents come from `vbn` / `vbp` of `ibias`: the unit mirror devices are
  `nmos_rvt l=40n nfin=2` (gate `vbn`, source `vss`) and `pmos_rvt l=40n nfin=2` (gate
  `vbp`, source `vdd`), each carrying the unit current I0 = 10 uA at typical. I0 is
  set by a resistor, so it moves as 1/rscale over corners.

## Ports (supplies `vdd vss` last everywhere)

| Block | Ports |
|---|---|
| ibias | `en vbn vbp vdd vss` |
| refbuf | `ref_in ref_buf vdd vss` |
| wingen | `ref_buf vc win refd pul pulb rst_pac vdd vss` |
| apd | `ref_buf ring win up dn vdd vss` |
| pac | `up dn rst_pac g0 g1 g2 g3 g4 vbp vp vn vdd vss` |
| pump | `vp vn pul pulb icp vbn vdd vss` |
| lpf | `icp vctl vss` |
| prechg | `p0 p1 p2 p3 pen vctl vdd vss` |
| ring | `vctl b0 b1 b2 b3 ren ring vdd vss` |
| outbuf | `ring clk_out vdd vss` |
| div | `ring den m0 m1 m2 m3 m4 div vdd vss` |
| pfd | `ref_buf div en up2 dn2 vdd vss` |
| dzc | `up2 dn2 vdz upd dnd vdd vss` |
| pump2 | `upd dnd aen icp vbn vbp vdd vss` |
| pstretch | `in out vdd vss` |

Two ports differ from the first interface of the blocks. The aid PFD has the extra
input `en` (low holds it in reset; analog/pfd.sp), which releases it at the first
falling edge of refd after en rises, so that the first pairing after den is refd(k+1)
with the divider's first edge, where k is the reference cycle on whose edge den rose
(the divider starts at den from the state it has at a div edge; analog/div.sp). And wingen has
the extra output `refd`, the ref_buf edge delayed by the first of its two matched delay
cells. It is the centre of the window, and the top joins it to the `ref_buf` port
of the APD and of the aid PFD, so that both detectors compare the ring with the
same edge, in the middle of the window.

Top-level joins (analog/eclap.sp) that the ports alone do not show:

- wingen `vc` and dzc `vdz` are tied to `vbn`, so the pump pulse T_d, the PAC's
  reset and the dead zone track the bias current. The window does not: its cells are
  unstarved, so that ibias's mismatch does not move refd (analog/wingen.sp).
- pfd `en` is joined to `den`: the aid PFD is held in reset (up2 and dn2 low) until
  the divider is enabled, and then keeps running while the aid pump is off (`aen`
  low), so that `upd` and `dnd` still show the logic a loss of lock (analog/pfd.sp).
  Released at refd's first fall after `den` rises, the PFD's first pairing is refd(k+1)
  with the divider's first edge (its N-th counted ring edge after den); the logic
  raises `aen` only once its synchronised div count shows that edge (state S_ARM,
  rtl/eclap_seq.sv), and at a realign (a slip, or a confirmed loss of frequency) it
  stops and restarts the ring with the divider (and with it the PFD), as at a start,
  before the pump goes on: a divider restarted alone with the ring running would count
  the ring edge that refd(k) meets first and end its first count one ring period
  before refd(k+1) (docs/failures/logic-realign-first-count.md).
  Which ring edge the divider's first count lands on stays the divider's (its reset
  state); a wrong one shows as a pairing slip, which the logic realigns (section "Lock
  and loss of lock" below).
- The creator's outputs (the top's nets `upda` and `dnda`) drive pump2 and aidgate
  directly; the top's ports `upd` and `dnd`, the logic's inputs, are the outputs of two
  pulse stretchers (analog/pstretch.sp, one on each), which turn every creator pulse
  that moves charge through pump2 into one of at least 70 ps at every corner, ending
  within 1.5 ns of the pulse. The logic's pulse-stretching catcher
  (rtl/eclap_pulsecatch.sv) sets a flag through its asynchronous set, which ref_buf
  samples and clears; its minimum pulse is 55 ps (the kit's set pulse width at SS),
  which the stretchers' outputs exceed.
- ibias `en` is tied to `vdd`: the reference stays on in standby, since every block
  that wakes needs it.
- The logic's inputs `ref_buf`, `div`, `upd` and `dnd` are each to see 5 fF: the
  logic's input and its wire, the load that bench loop puts on each (the window and
  APD benches load `ref_buf` with a 28 fF stand-in for the logic's clock tree instead;
  analog/refbuf.sp names that as a known limitation). The aid PFD's reference replica
  is matched to the divider's delay into that load (analog/pfd.sp, analog/div.sp), so
  a lighter or heavier load on `div` moves the aid path's dead zone off the main
  loop's lock point.
- prechg drives the filter node `icp` (the node of C1 and C2), so that a preset
  reaches every capacitor of the filter and not only C3.

## Lock and loss of lock

The logic's rules (rtl/eclap_seq.sv's header; the numbers and their reasons in
rtl/eclap_pkg.sv, section lock detection). Times in reference cycles (4 ns).

| Test | Where | Rule | Answer |
|---|---|---|---|
| lock | S_ACQ | LOCK_GOOD (2) windows in a row of LOCK_WIN cycles, each with a div count of exactly LOCK_WIN and no cycle with an aid pulse | S_LOCK: lock high, aen low (the aid pump off) |
| slip | S_ACQ after a start or a restart | SLIP_WINS (2) windows in a row with the count within 1 of LOCK_WIN but pulses in ceil(3 LOCK_WIN / 8) cycles or more | restart of ring and divider (S_REALIGN, then S_ARM) |
| persistence | S_LOCK, and on in an acquisition re-armed from it | aid pulses in at least 8 of the last 16 cycles (a sliding record, whatever LOCK_WIN holds) | lol set; aid path re-armed: S_ACQ with aen high, ring and divider running, no restart |
| count | S_LOCK, and on in a re-armed acquisition | the div count off the cycles since the frequency window opened by 2 or more, judged in every cycle, the window reopened every 256 cycles (a loss of 0.4 to 1.2 % of frequency within 1.024 us, a stopped divider within about 4 cycles) | lol set; restart of ring and divider (S_REALIGN, then S_ARM on a fresh pairing) |
| stall | every S_ACQ (after a start, after a restart, re-armed) and S_LOCK | the synchronised div count unchanged in 3 cycles in a row (no running divider with a period below two reference periods gives more than 2) | restart of ring and divider; lol set if re-armed from lock or in S_LOCK |
| hush | every S_ACQ | a cycle whose synchronised div count did not advance, with an aid up pulse in it (a missing divider edge leaves the aid PFD's up2 high) | aen low (the aid pump off) until a cycle whose count advanced; after a stall's restart S_ARM raises it |
| time-out | S_ACQ | no lock within ACQ_MAX (4000) cycles | the first acquisition after a calibration: S_ERR; any other: a new calibration, lol set if it was re-armed from lock |

A restart of ring and divider comes from lock only on a confirmed loss of frequency:
the count test or the stall test. The persistence test's re-arm keeps ring and divider
running, and nothing in the re-armed acquisition restarts them on the persistence
record alone: it ends in lock, in a count or stall restart, or in the time-out. The
slip test (a restart with the frequency right) acts only in an acquisition that began
after S_RESTART or S_REALIGN, where it mends the divider's trigger edge of a start.
A phase hit that the main loop captures fires none of the tests: bench loop's 30 ps
step pulses in a few cycles (2 in the model with today's aid path) and moves the
divider's edge by far less than a reference period. Lock and loss have hysteresis: lock
asks for clean windows and an exact count; a loss for 8 cycles with a pulse in 16 or a
count 2 off.

Events: each S_REALIGN (slip, S_ARM without a divider edge, count or stall restart)
and each re-arm counts one in register KCNT_HI [7:4]. The count clears when an
acquisition starts after S_RESTART, and falls by one at the end of each 256-cycle
frequency window of S_LOCK whose div count is exactly 256 (the lock test's criterion),
whatever pulses it held below the persistence test's 8 of 16. The event after
REALIGN_MAX (8) is S_ERR with cal_err, so events faster than one in each 1.024 us of
lock end there, and sporadic ones do not.

What the model shows of this rule (bench logic, `signoff sim signoff/eclap.toml logic
--corner tt -j 1`, run build/signoff/lol30_logic: the RTL of commit e31c2e9, later
commits changing its comments only, with the branch's model and bench; model, not
schematic).
In none of the 24 full runs did a phase step or the 2 % step of the ring stop ring or
divider. With set bench_tt28 (today's aid path, dead zones 16 and 28 ps) and set
repaired_apd (50 ps) the 2 % step is re-armed and relocks at N = 20, 24 and 28 (0.95
to 2.36 us from the step), and a step 20 ps past the dead zone is tracked in lock or
re-armed and relocks. With the six sets whose dead zone is 78 to 95 ps, near or past
half a ring period (71 to 100 ps), the 2 % step's re-arm does not relock within 20 us
in any of their 18 runs: the main loop holds a ring edge other than the divider's
trigger edge, the aid loop can't pull it back, and the frequency stays right, so
neither the count nor the stall test fires; the acquisition ends at ACQ_MAX in a new
calibration. The fight restart that ended this stand-off (64 cycles of the persistence
record in a re-armed acquisition) has gone with the rule;
docs/failures/logic-restart-on-phase-hit.md has the figures.

The hush, and sets bench_ss28 and bench_ff28 (today's aid path at ss and ff, N = 28:
dead zones 16.0 / 30.1 and 17.7 / 24.2 ps from analog/dzc.sp's Figures; bench logic,
run build/signoff/lol30b_logic, the branch's last commit; model, not schematic). The
hush acts in no run before case acq_div_stopped: every trace of the eight former sets
matches, line for line, that of a run of the RTL without it (commit ccb40fe,
`python3 benches/logic.py` in a scratch copy of that commit) up to that case, and those of the
five other cases (calerr, acqmax, realign, lolcount) match whole; every cold-start,
relock and step time and every acquisition's realign count printed is the same; the
starts' checks (den_in_step, aen_after_div, bypass_start, bypass_hold,
reset_outputs_safe) pass in every run. With the divider count alone as its trigger (no
up pulse asked; run lol30b_try1) it had hushed 1 to 9 cycles of each full run besides
the stopped divider's, where a divider taken one ring period early had its edge within
about 12 ps of ref_buf's. On the stopped divider it takes aen low 2 reference cycles
sooner (2 cycles with aen high in place of 4; about 12 ns of the aid pump against refd
alone in place of about 20 ns), the least that the synchroniser allows: vctl peaks at
0.61 V in place of 0.69 V with set bench_tt28 at N = 24, and stays inside the control
window with low_kvco at N = 24 (0.486 V in place of 0.505 V; peaks read from the
trace's one sample a cycle). In 10 runs vctl still goes past 0.50 V (peaks 0.503 to
0.712 V; model assertion vctl_window: bench_tt28, bench_ss28 and bench_ff28 at every
N, coarse_bands at N = 28), in the 8 whose first assertion it is 2.9 to 11.2 ns after
up2 rose: before the sequencer can know of the missing edge, about 11.9 ns after it.
Sets bench_ss28 and bench_ff28 relock the 2 % step with a re-arm and no restart at N =
20, 24 and 28 (3.002 and 1.722 us from the step) and track the step past the dead zone
in lock; at N = 20 their re-arm takes vctl below 0.20 V for a moment (the aid pump's
step through R1 from a lock voltage of 0.262 and 0.272 V).

Standby and wake (rtl/eclap_seq.sv's header). Standby keeps the band, gain and
precharge codes, and a wake restarts the loop on them with no band search. Those
codes, and lock itself, hold the channel only near the temperature and supply at which
they were calibrated. After a move toward the other end of either range, the kept
band may no longer reach the channel. A wake's acquisition then ends only at its
time-out (ACQ_MAX, 16 us), in a new calibration; a loop that loses the channel while
locked reaches it again only through a loss of lock, then the acquisition's time-out
and a new calibration. A recalibration (CTRL.recal) after such a move, before
the wake, avoids that.

Registers and reset values: LOCK_WIN (0x7) 32 cycles, the lock test's and the slip
test's window only; STATUS (0x8) lol 0, sticky, written 1 to clear (a loss in the same
cycle as the clear wins), set by the persistence, count and stall tests from lock or a
re-armed acquisition and by a re-armed acquisition's time-out; KCNT_HI (0xD) [7:4] 0,
the event count. The tests' spans (16, 8, 256, 2, 3, 256) are constants of
rtl/eclap_pkg.sv, not registers.

## Sense of every signal

- `up` (APD) and `up2` (aid PFD): the ring is late, so the frequency must rise.
- The pump sources current into `icp` for `up` and sinks it for `dn`; the ring's
  frequency rises with `vctl`.
- Band code `b[3:0]`: a higher code switches in more capacitance and lowers the
  frequency; b = 0 is the fastest band.
- Codes are one-bit ports, least significant bit first, high = 1.
- `ren`, `den`, `aen` high: ring, divider and aid pump run. `pen` high: the
  precharge drives the filter.

## Timing plan of one reference cycle (T_ref = 4 ns)

Times from a rising edge of ref_buf at typical.

| What | When | Why |
|---|---|---|
| `win` high | about +5 ps to +105 ps | two matched delay cells of about 50 ps; the window must stay below 142.85 ps (one period at 7 GHz) at every corner and temperature |
| `refd` rises | about +55 ps | the middle of the window |
| `up`, `dn` | inside the window, t_rst of about 30 ps past the later edge | APD: NAND PFD held in reset while `win` is low, so only rising edges inside the window count; a missing ring edge ends at the window's close |
| PAC integrates | while `up` / `dn` are high | VP, VN = I_PAC x pulse width / Cp, then held |
| `pul` high | about +0.3 ns to +1.34 ns | T_d = 0.26 T_ref = 1.04 ns, after the PAC has settled |
| `rst_pac` high | about +1.5 ns to +2.5 ns | after `pul` falls, over before the next window |

Lock is equal pump currents: VP = VN, so the two APD pulses are equally wide and
the ring edge sits on `refd`.

## Loop gain

beta = K_APD x K_PAC x g_m x T_d/T_ref (A/rad), K_APD = 1/omega_vco,
K_PAC = I_PAC / Cp (V/s), g_m the pump's transconductance at the locked VP.
The open-loop unity-gain frequency is about beta x K_VCO x R1 (C1 much larger
than C2 and C3). The loop is designed from the measured K_VCO of the vco bench.

The gain trim holds beta x K_VCO x R1 at its target (4.35 MHz, model/loop_gain.py) in every band and at
every corner. After the band search the logic counts the aid divider over 256
reference cycles twice at precharge code 7 (P_MID, 0.341 V at typical, the band
search's level): once with the precharge's current step down on (tsd: half-unit copies
of I0 drawn from the ladder's tap), once with its step up on (tsu: copies of I0p fed
into it), together S = 124.2 mV at typical (analog/prechg.sp). The count difference dC
is K_VCO x S x 256 / (N x 250 MHz), and the logic takes the PAC code whose relative
gain times dC lies nearest the target's product (rtl/make_trim_pkg.py writes the
table). The chord, 0.277 to 0.402 V at typical, brackets the lock points (0.29 to 0.39 V), so
its slope is the local slope at lock within -9 % to +5 % (RHO = 1.0084). S is the bias
current times R with R of R1's kind, so it follows the bias current times R over the
corners where a ladder step followed the supply: the trim then holds K_VCO x I x R,
and beta x R1 (the PAC's current, a copy of I0p, into the pump's g_m and R1) moves
with it, not wholly (analog/prechg.sp's header gives the figures). The same two counts
give the precharge code of lock: their middle is code 7's level, and the count's slope
a ladder code is dC x 20 mV / S, with S / 20 mV taken at typical.

## Mismatch: what the 12 mV belongs to

The specification gives mismatch as a 12 mV one-sigma threshold offset and no law of
area. The design reads it as one offset for each transistor instance: each device line
of a block's netlist, and each transistor of a kit cell where it is instantiated, gets
its own 12 mV one sigma, whatever its fins or length. A line with `m = k` is one
instance and gets one offset for its k devices (the lumped, pessimistic reading).
The smallest instance in the blocks is one fin (of its device's length), and it gets
the same 12 mV as an unsplit 16-fin device. The draw (benches/mismatch.py) keys each
instance's offset by the seed and the instance's full name, so that a seed is the same
die however the netlists around an instance change.

So a device drawn as k instances acts as one device of about 12 mV / sqrt(k): k
parallel instances follow the mean of their offsets, and the series chains of the
pump's mirror a weighted mean (weights measured in analog/pump.sp). An unsplit device
keeps 12 mV. The devices split for matching, as the block headers give them (one
sigma as a device in brackets):

| Block | Split for matching | Left whole, where it matters |
|---|---|---|
| ibias | Nm1 and Nm6 as 16 one-fin instances, Nm2 as 16 of 8 fins, Nm3, Nm4, Nm5 as 16 of 2 fins (3 mV each); the unit diodes Nm0, Nm7 as 2 of 1 fin (8.5 mV) | the start-up, enable and decoupling devices |
| refbuf | the first stage's NMOS Nn1 as four one-fin instances, Nn1a to Nn1d (6 mV) | the other seven devices |
| wingen | the slow-stage NMOS of each window cell, Nn_w1_w0 to w2 and Nn_w2_w0 to w2, as three one-fin instances (6.9 mV) | the window cells' other stages, the pulse and reset cells |
| apd | nothing | every device |
| pac | the base legs Nub, Ndb as 8 of 2 fins (4.2 mV); the bit-3 legs Nu3, Nd3 as 4 of 2 fins (6 mV); the replica Nrep as 9 lines of m = 3 (4 mV); the local bias Nlb1, Nlb2 as 2 of 1 fin (8.5 mV), Nlb3 as 4 (6 mV), Nlb4 as 8 (4.2 mV) | the copy legs Nuc, Ndc (16 fins, 12 mV), which carry half the base current from code 16 on, and Nu0c to Nu3c, Nd0c to Nd3c; the small legs Nu0 to Nu2, Nd0 to Nd2; the steering switches, Cp, the reset gates, the kit inverters |
| pump | the inputs Nmp, Nmn as 2 one-fin instances each (8.5 mV); the mirror sides Npr, Npo each as two parallel chains of two one-fin instances in series (four instances a side, about 6 mV) | the cascodes Ncp, Npc, the steering switches, the bias, drivers, track and hold and dummies |

A split counts only where a layout draws the instances as separate devices (each its
own gate over its own fins, as unit devices of a matched array). Instances that a
layout would draw as one multi-fin device are one device with one 12 mV offset, not a
split, and the figures that rest on the split (bench detpump's static phase error,
the block headers' budgets) would not hold for it. Bench loop and bench model merge
identical parallel instances into one line of m = k for speed, which is exact only
because they draw no mismatch.

## The reference phase step of bench loop

Bench loop's step, the one that rows model_agreement (settling, model against
transistors) and lock_corners (lock after it) read: from refd edge 28 (counted from the
first edge that the aid PFD pairs) on, every ref_in edge comes 30 ps later, once; the
ring, which had its edge at the lock point, then lies 30 ps early of refd (a negative
offset: the APD's dn side, inside its capture, beyond the aid path's dead zone on that
side at tt). Its settling is the time from that edge until every later offset stays
within 10 ps of the lock point. The datasheet is to state the same.
