# immuneclock: SCL buffer library for the IHP SG13G2 kit.
#   make            build the library: every view from source (python3 -m immuneclock build)
#   make test       sign-off gates, the other corners, the model against the extraction
#                   (printed, never gated; exit 2 only when it cannot run), the committed
#                   report against the run, then the tests (JUnit XML in build/pytest.xml),
#                   the CI cost table, then the unmet list; fails if a gate, the model
#                   comparison's run, the report check or a test fails
#   make corners    the simulation and noise-margin gates at all five corners
#   make clean      remove build/
# JOBS=N sets the parallel steps (default 2, at most the number of cores).
# One step on one cell: make build/layout/imc_bias/imc_bias.gds, make drc-imc_bias,
# make lvs-imc_sclbuf_x1, make drc-imc_array (see `make help`).

PYTHON ?= python3
JOBS ?=
IMC := $(PYTHON) -m immuneclock
J := $(if $(JOBS),-j $(JOBS))
SOURCES := $(wildcard immuneclock/*.py templates/*.j2 spec/*.yaml cells/*/*.spice)
CELLS = $(shell $(IMC) cells 2>/dev/null)

.PHONY: all build test corners clean help array
.DEFAULT_GOAL := all

all: build

# The Python packages the project imports, installed once per requirements.txt.
PIP_STAMP := build/.requirements-installed
$(PIP_STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --disable-pip-version-check --root-user-action=ignore -q -r requirements.txt
	@touch $@

build: $(PIP_STAMP)
	$(IMC) build $(J)

# The README's test command. Each part runs even if one before it failed, so the
# whole picture is printed; the exit status is non-zero if any part failed
# (pytest's exit 5, no test run, is a failure too). The corners outside CI's
# subset (section 2) are simulated too; they feed the unmet list and do not gate.
test: $(PIP_STAMP)
	@mkdir -p build; start=$${IMC_CI_START:-$$(date +%s)}; \
	$(IMC) signoff $(J); s=$$?; \
	$(IMC) corners $(J) || echo "make test: corners not met (listed in the unmet list; they do not gate CI)"; \
	$(IMC) model; m=$$?; \
	$(IMC) report --check; r=$$?; \
	IMC_PYTEST_CPU=build/ci/pytest_cpu.json $(PYTHON) -m pytest -v -rfE -p no:cacheprovider \
	    --junitxml=build/pytest.xml; t=$$?; \
	$(IMC) cost; k=$$?; \
	$(IMC) ci-time $$start; c=$$?; \
	$(IMC) unmet; u=$$?; \
	echo "make test: signoff exit $$s, model comparison exit $$m, report check exit $$r, pytest exit $$t, cost table exit $$k, CI time exit $$c, unmet list exit $$u"; \
	[ $$s -eq 0 ] && [ $$m -eq 0 ] && [ $$r -eq 0 ] && [ $$t -eq 0 ] && [ $$k -eq 0 ] && [ $$c -eq 0 ] && [ $$u -eq 0 ]

corners: $(PIP_STAMP)
	$(IMC) corners $(J)

clean:
	rm -rf build

help:
	@echo "make | make test | make corners | make clean"
	@echo "built cells: $(CELLS)"
	@echo "per cell: build/layout/CELL/CELL.gds, build/extract/CELL/CELL.lvs.spice,"
	@echo "          build/extract/CELL/CELL.pex.spice, drc-CELL, lefcheck-CELL, lvs-CELL,"
	@echo "          hardening-CELL, kitxor-CELL; the array: array, drc-imc_array"

# ---- one step on one cell (the stem is CELL/CELL); outputs in build/ are kept
.SECONDARY:
build/layout/%.gds build/layout/%.lef: $(SOURCES)
	$(IMC) layout $(notdir $*)

build/extract/%.lvs.spice: build/layout/%.gds
	$(IMC) extract $(notdir $*) --mode lvs

build/extract/%.pex.spice: build/layout/%.gds build/extract/%.lvs.spice
	$(IMC) extract $(notdir $*) --mode pex

array:
	$(IMC) array

drc-imc_array: array
	$(IMC) drc imc_array

.SECONDEXPANSION:
drc-% lefcheck-% hardening-% kitxor-%: build/layout/$$*/$$*.gds
	$(IMC) $(firstword $(subst -, ,$@)) $*

lvs-%: build/extract/$$*/$$*.lvs.spice
	$(IMC) lvs $*
