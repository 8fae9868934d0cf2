# =============================================================================
# Makefile  Benches, loop, tests and sign-off of koupresetpll
# =============================================================================
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/koupresetpll.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := vco pfdcp model loop divider bias dac buf
CORNERS  := tt ss ff
CORNER   ?= tt
DEPS     := build/.python-deps
SIMLOG    = build/$@-$(CORNER).log
PROGRESS  = build/signoff/koupresetpll.sim.$(1)/spec/$(1)/*/command.log

# The sim targets keep signoff's output in SIMLOG, so that a time-out, which
# signoff reports as a bench that had not finished, is not blamed on the rows.
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
UNMET     = { if grep -q "had not finished after" $(SIMLOG); then \
                echo "note: the bench ran out of time and gave no figures; the stages it finished and their figures are in $(call PROGRESS,$(1))" >&2; \
              else \
                echo "note: signoff sim exits non-zero while a row of this bench is unmet or not measured yet; signoff/pending lists them" >&2; \
              fi; exit 1; }

.PHONY: all bench loop model plots logic flow cases crossings test unit signoff pending layout extract bringup datasheet clean check-corner

all: test

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------
$(DEPS): requirements.txt
	@mkdir -p build
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# -----------------------------------------------------------------------------
# One bench at one corner
# -----------------------------------------------------------------------------
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: CORNER=$(CORNER) is not a corner of this IP; use one of: $(CORNERS)" >&2; exit 2;; esac
	@if [ -n "$(TEMP)" ]; then \
	  echo "$(TEMP)" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$$' \
	    && awk 'BEGIN { exit !($(TEMP) >= -40 && $(TEMP) <= 105) }' \
	    || { echo "error: TEMP=$(TEMP) is not a temperature from -40 to 105 C, the range this IP is held to (leave it unset for the corner's own)" >&2; exit 2; }; fi

bench: $(DEPS) check-corner extract
	@case " $(BENCHES) " in *" $(BLOCK) "*) ;; \
	  *) echo "error: BLOCK=$(BLOCK) has no bench; use one of: $(BENCHES)" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $(BLOCK) --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) | tee $(SIMLOG) \
	  || $(call UNMET,$(BLOCK))

model: $(DEPS) check-corner extract
	@mkdir -p doc/plots
	JITTER_PLOT=$(CURDIR)/doc/plots/phase_noise_$(CORNER).png LOOP_STANDINS=$(STANDINS) \
	  $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) | tee $(SIMLOG) \
	  || $(call UNMET,model)

loop: $(DEPS) check-corner extract
	@mkdir -p doc/plots
	@echo "the loop bench prints each stage as it starts and ends in $(call PROGRESS,loop)"
	LOOP_CYCLES=40 LOOP_PLOT=$(CURDIR)/doc/plots/lock_transient_$(CORNER).png LOOP_STANDINS=$(STANDINS) \
	  $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) | tee $(SIMLOG) || $(call UNMET,loop)

plots: $(DEPS) check-corner extract
	@mkdir -p doc/plots
	VCO_PLOT=$(CURDIR)/doc/plots/vco_tuning_$(CORNER).png \
	  $(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) | tee $(SIMLOG) \
	  || $(call UNMET,vco)

# -----------------------------------------------------------------------------
# Control logic
# -----------------------------------------------------------------------------
logic: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/logic -j 1 || $(UNMET)

flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out build/flow_sim -j 1 || $(UNMET)

cases: $(DEPS) extract
	$(PYTHON) benches/logic_cases.py

# -----------------------------------------------------------------------------
# C driver and its bring-up on pll_ctrl
# -----------------------------------------------------------------------------
DRIVER_CC     ?= gcc
DRIVER_CFLAGS := -std=c11 -Wall -Wextra -Werror -O2
DRIVER_LIB    := build/driver/libpll_driver.so

$(DRIVER_LIB): driver/pll_driver.c driver/pll_driver.h
	@mkdir -p $(@D)
	$(DRIVER_CC) $(DRIVER_CFLAGS) -fPIC -shared -o $@ driver/pll_driver.c

bringup: $(DEPS) $(DRIVER_LIB)
	$(PYTHON) benches/bringup.py $(DRIVER_LIB)

# -----------------------------------------------------------------------------
# Corner crossings, outside CI (BLOCKS="dac bias" reruns some and keeps the rest)
# -----------------------------------------------------------------------------
crossings: $(DEPS) extract
	$(PYTHON) benches/crossings.py $(BLOCKS)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
unit: $(DEPS)
	$(PYTHON) -m pytest -q tests

# A bench that times out under a pending row still ends SIGNOFF OPEN, so
# every run's output and report are searched for time-outs, which fail here.
TIMEOUT := at [^,]*, the command of bench [^ ]* had not finished after [0-9.]* minutes

signoff: $(DEPS) extract
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); log=build/signoff-run-$$name.log; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee $$log; status=$$?; \
	  if grep -qs "had not finished after" $$log build/signoff/$$name/report.json; then \
	    echo "error: signoff run $$config: a bench timed out and gave no figures:" >&2; \
	    grep -ohs "$(TIMEOUT)" $$log build/signoff/$$name/report.json | sort -u >&2; \
	    exit 1; \
	  fi; \
	  [ $$status -eq 0 ] || exit 1; \
	done

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

test: unit bringup signoff pending

# -----------------------------------------------------------------------------
# Oscillator core layout
# -----------------------------------------------------------------------------
# Magic exits 0 after a script error, so the GDS is removed first and its
# absence is the failure.
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	@mkdir -p build/layout doc/plots
	rm -f build/layout/vco_core.gds build/layout/vco_core.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { grep "^error" build/layout/magic.log >&2; exit 1; }
	@if grep -q "^Error\|^error" build/layout/magic.log || [ ! -s build/layout/vco_core.gds ]; then \
	  grep -A8 "^Error\|^error" build/layout/magic.log >&2; echo "error: layout/vco_core.tcl failed; see build/layout/magic.log" >&2; exit 1; fi
	@grep "^vco_core:" build/layout/magic.log
	$(KLAYOUT_PY) layout/taps.py
	$(KLAYOUT_PY) layout/plot.py

# The PLL's benches simulate the extracted core with its parallel fingers
# merged, which keeps every capacitor and runs several times faster.
extract: layout
	$(SIGNOFF) extract signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge.py build/extracted/vco_core.spice circuits/vco_core.spice build/layout/vco_core_merged.spice

# -----------------------------------------------------------------------------
# Datasheet from a sign-off run
# -----------------------------------------------------------------------------
RUN ?= build/signoff

datasheet:
	@if [ -z "$(strip $(RUN_NAME))" ]; then \
	  echo "error: make datasheet needs RUN_NAME, the run as the datasheet names it," \
	       "for example RUN_NAME=\"CI run of 1a2b3c4 on 2026-12-22\"" >&2; exit 2; fi
	$(PYTHON) doc/datasheet.py --run $(RUN) --name "$(RUN_NAME)" --out doc/datasheet.rst

clean:
	rm -rf build spec
