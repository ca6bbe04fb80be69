# sonedge: build, benches and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_RUN := build/signoff/sonedge.sim.pulse/spec/pulse/tt

.PHONY: all circuits deps test unit signoff pulse blocks clean

all: circuits logic

# the generated netlists must match their generator
circuits:
	$(PYTHON) scripts/gen_circuits.py --check

# the Python packages that the measurement code and the tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

unit: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, because the slice sweep alone
# takes most of an hour; any that fails fails the target.
signoff: all
	@mkdir -p build
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  (signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc) & done; wait
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "signoff run $$config"; \
	  cat build/$$name.signoff.log; test "$$(cat build/$$name.signoff.rc)" = 0 || status=1; done; exit $$status

test: all unit signoff

# one pulse at typical, with its waveform and spectrum under build/plots; signoff sim exits
# non-zero when a row misses, and the plots are wanted all the same
pulse: all deps
	-signoff sim signoff/sonedge.toml pulse --corner tt --samples 0
	$(PYTHON) -m sonedge.plots $(PULSE_RUN)/waves.txt --node 'v(RFOUT)' --out build/plots

# block benches at typical, as while designing
blocks:
	-signoff sim signoff/sonedge.toml router combiner driver pa mn_ac --corner tt

clean:
	rm -rf build

include mk/logic.mk
