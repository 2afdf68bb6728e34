# Akerin build, tests and sign-off
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all deps build test check loop-tt vco-tt phase-noise signoff clean
all: build

include model/model.mk
include rtl/rtl.mk
include sw/sw.mk
include tools/reports.mk
include flow/flow.mk

# pinned Python packages
# Installed once for each change of the pin list, so that a fresh machine needs only the tools.
DEPS_STAMP := build/deps.stamp
deps: $(DEPS_STAMP)
$(DEPS_STAMP): ci/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $<
	@mkdir -p $(@D) && touch $@

# ring model, band search and whole-logic d_cosim libraries, bring-up driver
build: model rtl sw sw-cosim

test: deps build rtl-test sw-test sw-cosim-test
	$(PYTHON) -m pytest -q tests

# typical-corner closed loop
# Writes doc/plots/lock_transient.png.
# Shows the bench's progress lines as they are written (about 15 minutes).
loop-tt: deps build
	AKERIN_PLOT_DIR=$(CURDIR)/doc/plots tools/follow_bench.sh build/sig-loop-tt loop tt \
	  signoff sim signoff/akerin.toml loop --corner tt

# typical-corner VCO bench
# Writes doc/plots/vco_tuning.png.
vco-tt: deps
	AKERIN_PLOT_DIR=$(CURDIR)/doc/plots tools/follow_bench.sh build/sig-vco-tt vco tt \
	  signoff sim signoff/akerin.toml vco --corner tt

# model bench at the noise budget's worst corner
# Writes doc/plots/phase_noise.png and doc/plots/model_cold_start.png.
phase-noise: deps build
	AKERIN_PLOT_DIR=$(CURDIR)/doc/plots tools/follow_bench.sh build/sig-phase-noise model ss_hot \
	  signoff sim signoff/akerin.toml model --corner ss_hot

# dump node at code 7 over 30 mismatch seeds, up or dn alone
# The dump amplifier's check at its weakest corner; not part of CI.
.PHONY: pump-dump
pump-dump: deps
	signoff sim dev/pump-dump.toml dump --corner ss_cold --out build/sig-pump-dump

# seeded band margin at the tightest corner
# Band 7 at ss_hot over 30 seeds, two runs at a time; outside CI (about 15 minutes).
.PHONY: band-margin-seeded
band-margin-seeded: deps
	AKERIN_VCO_SEEDS=30 signoff sim signoff/akerin.toml vco --corner ss_hot --out build/sig-band-margin

signoff: deps build
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

clean:
	rm -rf build
