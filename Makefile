# Eclap: entry points. Every simulation goes through the sign-off command, which
# builds the cells' netlist from analog/ and adds the kit's models and corners.
PYTHON ?= python3
CONFIG := signoff/eclap.toml
CORNER ?= tt
CHAN ?= 28

.PHONY: test unit signoff loop loop-plots capture wake vco window model logic reset detpump budget wireload

# The tests of the project's own measurement code and the whole sign-off, side by side
# (the tests take one core for about 6 minutes, mostly the model's Verilator builds; the
# sign-off's longest runs set CI's wall time, so the tests run beside them, not before):
# the tests' output is printed once both have ended, and either one's failure fails.
test:
	@mkdir -p build; status=0; \
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo "== unit tests (pytest, run beside the sign-off): exit $$unit_status"; cat build/unit.log; \
	echo "== signoff/pending: rows not met and parts not built"; cat signoff/pending; \
	if [ $$unit_status -ne 0 ] && [ $$status -eq 0 ]; then status=$$unit_status; fi; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending: rows not met and parts not built"; cat signoff/pending; exit $$status

# The loop on transistors at one corner and channel (bench loop), then its two plots
# (loop-plots) from the run's records: the lock transient (lock_vctl.csv) and the
# settling after the reference phase step, transistors against the real-number model
# where it ran (step.csv), both at the scale of the lock window. loop-plots alone plots
# an earlier run (LOOP_RUN: its run folder, less the channel's ".0"). A run of the bench
# that wrote no record fails here.
LOOP_RUN ?= build/signoff/eclap.sim.loop/spec/loop/$(CORNER)_chan_$(CHAN)
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --at chan=$(CHAN)
	$(MAKE) loop-plots CORNER=$(CORNER) CHAN=$(CHAN)

loop-plots:
	$(PYTHON) benches/plot_lock.py $$(ls $(LOOP_RUN)*/lock_vctl.csv | head -n 1) \
	  docs/plots/lock_$(CORNER).png "bench loop, $(CORNER), N = $(CHAN), schematic (transistors with estimated wire loads)"
	$(PYTHON) benches/plot_step.py $$(ls $(LOOP_RUN)*/step.csv | head -n 1) \
	  docs/plots/step_$(CORNER).png "bench loop, $(CORNER), N = $(CHAN): transistors (schematic) and the real-number model, 30 ps reference step"

# The loop's acquisition from eight starting phases spread over one ring period, at
# tt, N = 28 then N = 20: bench loop whole from each start (ECLAP_LOOP_START), a pool
# of the machine's cores (ECLAP_JOBS=N caps it), and the table docs/capture.md. A
# sweep outside CI: 16 runs of about 45 (N = 20) to 62 (N = 28) minutes of CPU each.
capture:
	$(PYTHON) benches/capture.py

# The wake from standby on transistors (bench wake, benches/wake.py) at one corner and
# N = 28, WAKE_CYCLES reference cycles (ECLAP_WAKE_CYCLES), 200 by default, longer than
# the bench's own 80. The run's time-out is the bench's 90 minutes times three, from a
# configuration written to build/ for this run only (it includes signoff/eclap.toml and
# adds patience = 3). No row reads the bench, so CI does not run it (signoff/eclap.toml
# says why).
WAKE_CYCLES ?= 200
wake:
	@mkdir -p build
	printf 'include = "signoff/eclap.toml"\nname = "eclap"\npatience = 3\n' > build/wake_long.toml
	ECLAP_WAKE_CYCLES=$(WAKE_CYCLES) signoff sim build/wake_long.toml wake --corner $(CORNER) --at chan=28 \
	  --out build/signoff/wake_$(CORNER)

# Tuning curves of every band, and their plot.
vco:
	signoff sim $(CONFIG) vco --corner $(CORNER)
	$(PYTHON) benches/plot_tuning.py $$(ls build/signoff/eclap.sim.vco/spec/vco/$(CORNER)_temp_25*/tuning.csv | head -n 1) \
	  docs/plots/tuning_$(CORNER).png

window:
	signoff sim $(CONFIG) window --corner $(CORNER)

# The block characterisation at one corner and the real-number model with the RTL:
# bandwidth, phase margin, relock and cold start for every channel; then the loop on
# transistors at that corner and CHAN, whose settling after a reference phase step is
# compared with the loop model's (docs/plots/step_$(CORNER).png: model against
# transistors).
model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(MAKE) loop CORNER=$(CORNER) CHAN=$(CHAN)

# The logic's self-checking bench around the model, and its reset test in Icarus.
logic:
	signoff sim $(CONFIG) logic --corner tt

reset:
	signoff sim $(CONFIG) reset --corner tt

# The detector and pump with 20 fixed mismatch seeds at one corner (static phase error
# from ref_in, T_d / T_ref), one ngspice process a seed over a pool of a third of the
# machine's cores (ECLAP_JOBS=N caps it lower); signoff run runs the same bench at tt,
# ss and ff side by side.
detpump:
	signoff sim $(CONFIG) detpump --corner $(CORNER)

budget wireload:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
