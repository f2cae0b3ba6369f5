# SAFRO builds and checks

SHELL := /bin/bash
.SECONDEXPANSION:
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIG := signoff/safro.toml
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: setup osc bench test unit signoff layout pictures crossings mismatch shape lock clean quad-long baseline

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the oscillator at typical: frequency, swing, rail and power
osc: setup layout
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner while designing, e.g. make bench BENCH=tune CORNER=slow
bench: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

unit: setup
	$(PYTHON) -m pytest -q tests

# Each block's script draws it from the kit's device generators into build/layout/CELL/, which holds the
# block's .mag, its generated device cells and a GDS copy for the pictures.
layout: $(foreach block,$(BLOCKS),build/layout/$(block)/$(block).mag)

build/layout/%.mag: layout/$$(notdir $$*).tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	@grep -q '^<< end >>' $@ || { echo "layout: $< wrote no finished $(@F); see $(@D)/magic.log" >&2; exit 1; }

# The core places the drawn analog blocks, and the top places the core beside the logic's routed block.
LEAVES := safro_rail safro_ring safro_shifter safro_driver safro_detect
build/layout/safro_core/safro_core.mag: $(foreach block,$(LEAVES),build/layout/$(block)/$(block).mag)
build/layout/safro/safro.mag: build/layout/safro_core/safro_core.mag build/layout/safro_ctrl/safro_ctrl.mag
build/layout/safro_ctrl/safro_ctrl.mag: build/flow/results/sky130hd/safro_ctrl/base/6_final.gds

# the committed layout pictures, doc/layout_CELL.png
pictures: layout
	for block in $(BLOCKS); do klayout -zz -r layout/picture.py -rd cell=$$block; done

# the datasheet's plots doc/plot_*.png from a sign-off run, e.g. make plots RUN="CI run of commit abc1234"
.PHONY: plots
PLOT_FOLDER ?= build/signoff/safro
plots: setup
	$(PYTHON) doc/plots.py --folder $(PLOT_FOLDER) $(if $(RUN),--run "$(RUN)")

# Only SIGNOFF PASS is signed off; OPEN means that every failure is on signoff/pending. Every configuration
# runs at once, the whole oscillator's beside the drawn blocks' own, and each log is printed when all are done.
CONFIGS := $(filter-out signoff/safro.toml %.limits.toml,$(wildcard signoff/*.toml)) signoff/safro.toml
signoff: setup layout ctrl
	mkdir -p build
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & \
	done; \
	wait
	failed=""; \
	for config in $(CONFIGS); do \
		log=build/signoff_$$(basename $$config .toml).log; \
		cat $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || failed="$$failed $$config"; \
	done; \
	echo "signoff/pending, the figures not yet met and the parts not yet built:"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

test: unit signoff model-check

# the ring straight on VDD at every corner; CI runs it at tt only
baseline: setup layout
	mkdir -p build
	signoff sim $(CONFIG) baseline --corner tt,slow,fast --samples 0 --out build/baseline | tee build/baseline.log

# Long runs outside CI, whose figures go into doc/crossings.rst. Slow and cold is the slow corner.
CROSSINGS := slow,fast_hot_low,slow_rc_low,fast_rc_high
crossings: setup layout
	mkdir -p build
	signoff sim sweeps/crossings.toml rail stage shifter driver osc startup --corner $(CROSSINGS) --samples 0 \
		--out build/crossings | tee build/crossings.log

# The shifter bench's P5, benches/shifter_p5.spice, refitted from the drawn top at the signed corners and
# the crossings. Run it again after any change to the ring, the shifter or the top's wiring.
SHAPE_RUN ?= make shape on the working tree
shape: setup layout
	mkdir -p build
	signoff sim sweeps/crossings.toml shape --corner tt,$(CROSSINGS),fast --samples 0 --out build/shape | tee build/shape.log
	$(PYTHON) -m measure.p5_deck build/shape.log "$(SHAPE_RUN)" > build/shifter_p5.spice
	mv build/shifter_p5.spice benches/shifter_p5.spice

mismatch: setup layout
	mkdir -p build
	signoff sim sweeps/mismatch.toml edges --corner tt,slow,fast --samples 30 --out build/mismatch | tee build/mismatch.log

# The quadrature version's long runs, for doc/quadrature.rst: 30 mismatch samples at tt, slow and fast with both
# band edges trimmed, seeded random starts, the ripple's full phase sweep and the tuning sweep. Every part runs,
# and the target then fails if any of them did.
QUAD_CORNERS ?= tt,slow,fast
QUAD_SAMPLES ?= 30
quad-long: setup
	mkdir -p build
	status=0; \
	signoff sim sweeps/quad_long.toml quad_band --corner $(QUAD_CORNERS) --samples $(QUAD_SAMPLES) \
		--out build/quad_long/band | tee build/quad_long_band.log || status=$$?; \
	signoff sim sweeps/quad_long.toml quad_starts quad_ripple quad_tune --corner $(QUAD_CORNERS) --samples 0 \
		--out build/quad_long/rest | tee build/quad_long_rest.log || status=$$?; \
	exit $$status

# The model over the tuning range in 10 mV steps and a 20 us rippled record at 200 MHz, each corner fitted by a
# model bench run of its own, for doc/model.rst. The long runs go on when the bench's row misses, and the target
# then still fails with the bench's verdict.
.PHONY: long model-check
LONG_CORNERS ?= tt,slow,fast
long: setup layout
	mkdir -p build
	status=0; \
	signoff sim $(CONFIG) model --corner $(LONG_CORNERS) --samples 0 $(if $(LONG_JOBS),-j $(LONG_JOBS)) --out build/long \
		| tee build/long.log || status=$$?; \
	$(PYTHON) -m measure.model long build/long build/long $(LONG_CORNERS); \
	exit $$status

# the model of the last sign-off run against that run's supply and clock benches at tt, after make signoff
model-check: setup
	$(PYTHON) -m measure.model check build/signoff/safro tt

# copy of the locked limits, for developers with the shared folder beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# The enable's control block: the stock OpenROAD flow into build/flow, then the transistor netlist from the flow's
# final Verilog. make ctrl-netlist copies it to spice/safro_ctrl.spice, which must equal the one built.
CTRL_RESULTS := build/flow/results/sky130hd/safro_ctrl/base
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.PHONY: ctrl ctrl-netlist
ctrl: build/ctrl/safro_ctrl.spice

$(CTRL_RESULTS)/6_final.gds: rtl/safro_ctrl.sv $(wildcard flow/*.mk flow/*.tcl flow/*.sdc flow/*.sh)
	flow/run.sh

$(CTRL_RESULTS)/6_final.v: $(CTRL_RESULTS)/6_final.gds

build/ctrl/safro_ctrl.spice: $(CTRL_RESULTS)/6_final.v flow/netlist.py
	$(PYTHON) flow/netlist.py $< $(CELL_SPICE) $@

ctrl-netlist: build/ctrl/safro_ctrl.spice
	cp $< spice/safro_ctrl.spice
