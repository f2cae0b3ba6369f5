# SAFRO builds and checks

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
CONFIG := signoff/safro.toml
CORNER ?= tt

.PHONY: setup osc bench test unit signoff lock clean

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

# Only SIGNOFF PASS is signed off; OPEN means that every failure is on signoff/pending.
signoff: setup
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "signoff/pending, the figures not yet met and the parts not yet built:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff

# copy of the locked limits, for developers with the shared folder beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
