# sonedge: build, benches and checks
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_RUN := build/signoff/sonedge.sim.pulse/spec/pulse/tt

.PHONY: all circuits test unit signoff pulse blocks clean

all: circuits logic

# the generated netlists must match their generator
circuits:
	$(PYTHON) scripts/gen_circuits.py --check

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: all unit signoff

# one pulse at typical, with its waveform and spectrum under build/plots
pulse: all
	signoff sim signoff/sonedge.toml pulse --corner tt
	$(PYTHON) -m sonedge.plots $(PULSE_RUN)/waves.txt --node 'v(RFOUT)' --out build/plots

# block benches of the PA and the matching network, outside the sign-off
blocks:
	signoff sim signoff/sonedge.toml pa --corner tt
	signoff sim signoff/sonedge.toml mn_ac --corner tt

clean:
	rm -rf build

include mk/logic.mk
