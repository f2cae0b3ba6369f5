# SAFRO builds and checks

SHELL := /bin/bash
.SECONDEXPANSION:
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIG := signoff/safro.toml
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: setup osc bench test unit signoff layout pictures crossings mismatch lock clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the oscillator at typical: frequency, swing, rail and power
osc: setup
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner while designing, e.g. make bench BENCH=tune CORNER=slow
bench: setup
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

# the top cell places the drawn blocks
build/layout/safro/safro.mag: $(foreach block,$(filter-out safro,$(BLOCKS)),build/layout/$(block)/$(block).mag)

# the committed layout pictures, doc/layout_CELL.png
pictures: layout
	for block in $(BLOCKS); do klayout -zz -r layout/picture.py -rd cell=$$block; done

# the datasheet's plots doc/plot_*.png from a sign-off run, e.g. make plots RUN="CI run of commit abc1234"
.PHONY: plots
PLOT_FOLDER ?= build/signoff/safro
plots: setup
	$(PYTHON) doc/plots.py --folder $(PLOT_FOLDER) $(if $(RUN),--run "$(RUN)")

# Only SIGNOFF PASS is signed off; OPEN means that every failure is on signoff/pending. The drawn blocks'
# own configurations run first, then the whole oscillator's.
CONFIGS := $(filter-out signoff/safro.toml %.limits.toml,$(wildcard signoff/*.toml)) signoff/safro.toml
signoff: setup layout
	mkdir -p build
	failed=""; \
	for config in $(CONFIGS); do \
		log=build/signoff_$$(basename $$config .toml).log; \
		signoff run $$config | tee $$log || true; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || failed="$$failed $$config"; \
	done; \
	echo "signoff/pending, the figures not yet met and the parts not yet built:"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

test: unit signoff

# Long runs outside CI, whose figures go into doc/crossings.rst. Slow and cold is the slow corner.
CROSSINGS := slow,fast_hot_low,slow_rc_low,fast_rc_high
crossings: setup layout
	mkdir -p build
	signoff sim sweeps/crossings.toml rail stage shifter driver osc startup --corner $(CROSSINGS) --samples 0 \
		--out build/crossings | tee build/crossings.log

mismatch: setup layout
	mkdir -p build
	signoff sim sweeps/mismatch.toml edges --corner tt,slow,fast --samples 30 --out build/mismatch | tee build/mismatch.log

# copy of the locked limits, for developers with the shared folder beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
