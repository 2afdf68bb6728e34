# Akerin: build, test and sign-off.
#   make build     compiles the behavioural VCO (OpenVAF) and the band search's d_cosim library
#   make loop-tt   the main job: the closed loop at the typical corner, its lock figures and lock-transient plot
#   make check     the tests: unit tests, the logic's tests, then `signoff run` whole on each configuration
SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all build test check loop-tt vco-tt signoff clean
all: build

include model/model.mk
include rtl/rtl.mk

build: model rtl

test: build rtl-test
	$(PYTHON) -m pytest -q tests

# The typical-corner closed loop, through signoff's runner; writes doc/plots/lock_transient.png.
loop-tt: build
	AKERIN_PLOT_DIR=$(CURDIR)/doc/plots signoff sim signoff/akerin.toml loop --corner tt

# The VCO bench at the typical corner; writes doc/plots/vco_tuning.png.
vco-tt:
	AKERIN_PLOT_DIR=$(CURDIR)/doc/plots signoff sim signoff/akerin.toml vco --corner tt

signoff: build
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

check: test signoff

clean:
	rm -rf build
