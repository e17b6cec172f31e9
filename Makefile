# ==============================================================================
# Makefile : exalt stages, CI sample and tests
# ==============================================================================

TCLSH        ?= tclsh
EXALT        := $(TCLSH) exalt.tcl
KIT          := sky130_fd_sc_hd__
CELLS        := clkinv_2 dfxtp_1 dfrtp_4 sdfxtp_1 dlxtp_1 dlclkp_2
SAMPLE       := clkinv_2 dfxtp_1
SEQUENTIAL   := dfxtp_1 dfrtp_4 sdfxtp_1 dlxtp_1 dlclkp_2

# cells rebuilt from ngspice, and cells taken from their committed files
FROM_NGSPICE ?= $(SAMPLE)
COMMITTED    := $(filter-out $(FROM_NGSPICE),$(patsubst liberty/$(KIT)%.lib,%,$(wildcard liberty/$(KIT)*.lib)))
PRESENT      := $(FROM_NGSPICE) $(COMMITTED)

# Transient steps one stage may plan, a count and never a time. At 0.18 ms
# per flip-flop step, 40 million steps fill the 60 minutes of CI on two workers.
EXALT_STEP_LIMIT ?= 40000000
export EXALT_STEP_LIMIT

# Each stage depends on the packages and templates it reads (build/deps.mk)
# and the header on the kit files it resolved (build/kit/paths.txt), both
# refreshed by tclsh exalt.tcl deps as make reads this file, in build/ even
# when EXALT_BUILD points the stages elsewhere. Goals that run no stage
# need neither.
DEPS         := env -u EXALT_BUILD $(EXALT) deps
STAGE_GOALS  := $(filter-out clean pending reports liberty unit,$(or $(MAKECMDGOALS),all))
ifneq ($(STAGE_GOALS),)
DEPS_ERROR   := $(shell $(DEPS) 2>&1)
ifneq ($(DEPS_ERROR),)
$(error $(DEPS_ERROR))
endif
-include build/deps.mk
endif

LIBRARY      := build/lib/tt/exalt_tt.lib
NGSPICE_LIBS := $(patsubst %,build/lib/cells/$(KIT)%.lib,$(FROM_NGSPICE))
KEPT_LIBS    := $(patsubst %,build/lib/cells/$(KIT)%.lib,$(COMMITTED))
STATUS       := $(patsubst %,build/check/%.status,$(PRESENT))

.PHONY: all sample library study check test unit signoff report reports pending liberty clean
.SECONDARY:

all:
	$(MAKE) FROM_NGSPICE="$(CELLS)" library check study signoff report

# The dG sign fault is planted in the clock gate's jitter run, so CI runs that
# stage from ngspice and the fault copies find its decks in the cache.
FAULTED      := build/check/dlclkp_2.jitter.csv

sample: library check study $(FAULTED)

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

# after make clean in the same call
build/kit/paths.txt:
	$(DEPS)

build/kit/header.tcl: build/kit/paths.txt $(DEPS_header)
	$(EXALT) header

build/pins/%.tcl: cells/%.tcl build/kit/header.tcl $(DEPS_pins)
	$(EXALT) pins $*

build/arcs/%.tcl: cells/%.tcl build/kit/header.tcl $(DEPS_arcs)
	$(EXALT) arcs $*

$(NGSPICE_LIBS): build/lib/cells/$(KIT)%.lib: build/arcs/%.tcl build/pins/%.tcl $(DEPS_write)
	$(EXALT) write $*

# sequential cells carry their setup, hold, recovery and removal tables
CONSTRAINED  := $(filter $(SEQUENTIAL),$(FROM_NGSPICE))
$(patsubst %,build/lib/cells/$(KIT)%.lib,$(CONSTRAINED)): build/lib/cells/$(KIT)%.lib: build/constraints/%.tcl

build/constraints/%.tcl: cells/%.tcl build/kit/header.tcl $(DEPS_constraints)
	$(EXALT) constraints $*

# clock, gate and reset pins carry their min_pulse_width groups
PULSED       := $(filter $(SEQUENTIAL),$(FROM_NGSPICE))
$(patsubst %,build/lib/cells/$(KIT)%.lib,$(PULSED)): build/lib/cells/$(KIT)%.lib: build/pulse/%.tcl

# a pulse table left out must stand on the pending list
build/pulse/%.tcl: cells/%.tcl build/kit/header.tcl $(DEPS_pulse) signoff/pending
	$(EXALT) pulse $*

$(patsubst %,build/check/%.status,$(FROM_NGSPICE)): build/check/%.status: build/lib/cells/$(KIT)%.lib $(DEPS_validate)
	$(EXALT) validate $*

# committed cells keep the files and read-back status of their last full build
$(KEPT_LIBS): build/lib/cells/$(KIT)%.lib: liberty/$(KIT)%.lib
	mkdir -p $(dir $@) build/ecsm
	cp $< $@
	cp liberty/ecsm/$(KIT)$*.ecsm.lib build/ecsm/

$(patsubst %,build/check/%.status,$(COMMITTED)): build/check/%.status: liberty/%.status
	mkdir -p $(dir $@)
	cp $< $@

$(LIBRARY): $(STATUS) $(NGSPICE_LIBS) $(KEPT_LIBS) $(DEPS_merge)
	$(EXALT) merge $(PRESENT)

library: $(LIBRARY)

# ------------------------------------------------------------------------------
# Study of the clock stage
# ------------------------------------------------------------------------------

STUDY        ?= $(FROM_NGSPICE)

build/fit/%.tcl: cells/%.tcl build/kit/header.tcl $(DEPS_fit) signoff/pending
	$(EXALT) fit $*

build/model/%.csv: build/fit/%.tcl build/arcs/%.tcl $(DEPS_model)
	$(EXALT) model $*

build/check/%.playback.csv: build/lib/cells/$(KIT)%.lib build/pins/clkinv_2.tcl build/arcs/%.tcl $(DEPS_playback)
	$(EXALT) playback $*

build/check/paths.csv: $(LIBRARY) synth/shift_register.v synth/map.tcl sta/time_shift_register.tcl $(DEPS_paths)
	$(EXALT) paths $(PRESENT)

# the closed-form column reads the cell's fit through the model
build/check/%.jitter.csv: cells/%.tcl build/kit/header.tcl build/fit/%.tcl $(DEPS_jitter) signoff/pending
	$(EXALT) jitter $*

study: $(patsubst %,build/model/%.csv,$(STUDY)) $(patsubst %,build/check/%.playback.csv,$(STUDY)) \
       $(patsubst %,build/check/%.jitter.csv,$(STUDY)) build/check/paths.csv

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

unit:
	$(TCLSH) tests/all.tcl

check: $(LIBRARY)
	$(EXALT) check $(PRESENT)

signoff: $(LIBRARY)
	signoff run signoff/exalt.toml

report:
	$(EXALT) report $(PRESENT)

pending:
	@echo "signoff/pending, the open items:"
	@cat signoff/pending

# the unit tests run after the sample, because some compare against its runs
test:
	$(MAKE) sample
	$(MAKE) unit
	$(MAKE) signoff
	$(MAKE) report
	$(MAKE) pending

# refresh the committed short report from the last report stage
reports:
	mkdir -p reports
	cp build/report/exalt_report.md build/report/*.svg reports/

# refresh the committed per-cell files from the cells just built
liberty:
	mkdir -p liberty/ecsm
	for cell in $(FROM_NGSPICE); do \
	    cp build/lib/cells/$(KIT)$$cell.lib liberty/ && \
	    cp build/ecsm/$(KIT)$$cell.ecsm.lib liberty/ecsm/ && \
	    cp build/check/$$cell.status liberty/ || exit 1; \
	done

clean:
	rm -rf build
