# Eclap: entry points. Every simulation goes through the sign-off command, which
# builds the cells' netlist from analog/ and adds the kit's models and corners.
PYTHON ?= python3
CONFIG := signoff/eclap.toml
CORNER ?= tt
CHAN ?= 28

.PHONY: test unit signoff loop vco window model budget wireload

# The tests of the project's own measurement code, then the whole sign-off.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending: rows not met and parts not built"; cat signoff/pending; exit $$status

# The locked loop on transistors at one corner and channel, and its lock-transient plot.
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --at chan=$(CHAN)
	$(PYTHON) benches/plot_lock.py $$(ls build/signoff/eclap.sim.loop/spec/loop/$(CORNER)_chan_$(CHAN)*/lock_vctl.csv | head -n 1) \
	  docs/plots/lock_$(CORNER).png "bench loop, $(CORNER), N = $(CHAN), schematic (transistors with estimated wire loads)"

# Tuning curves of every band, and their plot.
vco:
	signoff sim $(CONFIG) vco --corner $(CORNER)
	$(PYTHON) benches/plot_tuning.py $$(ls build/signoff/eclap.sim.vco/spec/vco/$(CORNER)_temp_25*/tuning.csv | head -n 1) \
	  docs/plots/tuning_$(CORNER).png

window:
	signoff sim $(CONFIG) window --corner $(CORNER)

model budget wireload:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1
