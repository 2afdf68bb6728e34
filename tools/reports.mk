# Akerin wire-load and crossings reports

WIRELOAD_JOBS ?= 8
CROSSINGS_JOBS ?= 8
WIRELOAD_BASE ?=
BENCHES ?=
CORNERS ?=
CROSSINGS ?=
ALLOW_DIRTY ?=

REPORT_FLAGS = $(if $(BENCHES),--benches $(BENCHES)) $(if $(filter 1,$(ALLOW_DIRTY)),--allow-dirty)

.PHONY: wireload wireload-report crossings crossings-report

# every corner bench at every corner, at 0.15 fF (or WIRELOAD_BASE) and 0.3 fF
# BENCHES, CORNERS and CROSSINGS filter a trial run, whose report goes to build/ and not doc/.
wireload: deps build
	$(PYTHON) tools/wireload.py --jobs $(WIRELOAD_JOBS) $(REPORT_FLAGS) \
	  $(if $(CORNERS),--corners $(CORNERS)) $(if $(WIRELOAD_BASE),--base $(WIRELOAD_BASE))

wireload-report:
	$(PYTHON) tools/wireload.py --no-run $(REPORT_FLAGS) \
	  $(if $(CORNERS),--corners $(CORNERS)) $(if $(WIRELOAD_BASE),--base $(WIRELOAD_BASE))

# each block's shortest bench at each crossing
crossings: deps build
	$(PYTHON) tools/crossings.py --jobs $(CROSSINGS_JOBS) $(REPORT_FLAGS) $(if $(CROSSINGS),--crossings $(CROSSINGS))

crossings-report:
	$(PYTHON) tools/crossings.py --no-run $(REPORT_FLAGS) $(if $(CROSSINGS),--crossings $(CROSSINGS))
