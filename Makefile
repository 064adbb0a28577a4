# SHIPRO build and benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
CORNER ?= tt
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := ota bias cds_sample test_drive lvl_shift
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.DELETE_ON_ERROR:

.PHONY: all netlists rtl core layout test typ testmode wake linearity-sweep cmrr-tail sim block logic flow model signoff plots clean

all: netlists rtl core layout

netlists: $(NETLISTS)

# Make a private xschem home, since a missing ~/.xschem makes parallel runs exit with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem-home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; cat build/xschem/$*.log; exit 1; }
	@! grep 'IS MISSING' $@ || { echo "xschem found no symbol for the devices above in $*"; exit 1; }

# The drawn core's schematic brings its OTA along, since the OTA is not a listed cell.
core: build/core/ctia_core.spice

build/core/ctia_core.spice: build/xschem/ota.spice spice/ctia_core.spice
	@mkdir -p build/core
	@echo "core schematic"
	@{ echo "* Dual CTIA core with its OTA, written by make from xschem/ota.sch and spice/ctia_core.spice"; \
	  cat build/xschem/ota.spice spice/ctia_core.spice; } > $@

# Magic draws each block from its script in a folder of its own, since the device cells that the
# generators write are named per script and would clash in one folder.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	@echo "draw $*"
	@cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; echo "magic failed, see build/layout/$*/magic.log"; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "magic wrote no $*.gds"; exit 1; }
	@mv build/layout/$*/$*.gds $@

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_cosim.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	@echo "compile sequencer"
	iverilog -g2012 -o $@ $<

# ngspice lower-cases the d_cosim path, so a tree whose path has capitals gets a lower-case copy.
VVP := $(CURDIR)/build/rtl/sequencer.vvp
VVP_LOWER := $(shell echo '$(VVP)' | tr A-Z a-z)
ifneq ($(VVP),$(VVP_LOWER))
VVP_RUN := /tmp/shipro-rtl-$(shell echo '$(CURDIR)' | cksum | cut -d' ' -f1)/sequencer.vvp
else
VVP_RUN := $(VVP)
endif

build/rtl/sequencer_cosim.spice: build/rtl/sequencer.vvp
	@if [ "$(VVP_RUN)" != "$(VVP)" ]; then mkdir -p $(dir $(VVP_RUN)) && cp $< $(VVP_RUN); fi
	@printf '* Sequencer model for d_cosim, written by the build\n.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["%s"]\n' "$(VVP_RUN)" > $@

test:
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/shipro.toml $(BENCH) --corner $(CORNER)

typ: all
	@signoff sim signoff/shipro.toml frame --corner tt | tee build/typ.log
	@$(PYTHON) -m shipro.extract report typ build/signoff/shipro.sim.frame/spec/frame/tt/post.log tt

testmode: all
	@signoff sim signoff/shipro.toml testmode --corner $(CORNER) --samples 0 | tee build/testmode.log
	@$(PYTHON) -m shipro.extract report testmode build/signoff/shipro.sim.testmode/spec/testmode/$(CORNER)/post.log $(CORNER)

wake: all
	@signoff sim signoff/shipro.toml wake --corner $(CORNER) | tee build/wake.log
	@$(PYTHON) -m shipro.extract report wake build/signoff/shipro.sim.wake/spec/wake/$(CORNER)/post.log $(CORNER)

# Linearity at more points than CI runs, one corner, recorded in the datasheet
POINTS ?= 12
linearity-sweep: all
	@LINEARITY_POINTS=$(POINTS) signoff sim signoff/shipro.toml linearity --corner $(CORNER) | tee build/linearity-sweep-$(CORNER).log
	@cat build/signoff/shipro.sim.linearity/spec/linearity/$(CORNER)/linearity.txt

# Common-mode rejection on 32 mismatch samples at every corner in both gains, for the datasheet
# A missed row makes signoff sim exit non-zero, and cmrr_55db is expected to miss here, so the
# loop goes on and fails only when a sample gave no figure.
TAIL_SAMPLES ?= 32
cmrr-tail: all
	@mkdir -p build/cmrr-tail
	@for bench in cmrr cmrr_hg; do for corner in tt ss_0C ff_70C; do \
	  echo "cmrr tail: $$bench at $$corner, $(TAIL_SAMPLES) samples"; \
	  signoff sim signoff/shipro.toml $$bench --corner $$corner --samples $(TAIL_SAMPLES) > build/cmrr-tail/$$bench-$$corner.log 2>&1; \
	  grep '^row' build/cmrr-tail/$$bench-$$corner.log; \
	  grep -H 'cmrr_db' build/signoff/shipro.sim.$$bench/spec/$$bench/$${corner}_sample_*/post.log \
	    | sed 's|.*/\([^/]*\)/post.log:cmrr_db = |\1 |' > build/cmrr-tail/$$bench-$$corner.txt; \
	  found=$$(wc -l < build/cmrr-tail/$$bench-$$corner.txt); \
	  test "$$found" -eq $(TAIL_SAMPLES) || { echo "only $$found of $(TAIL_SAMPLES) samples gave cmrr_db"; \
	    tail -5 build/cmrr-tail/$$bench-$$corner.log; exit 1; }; \
	  echo "lowest three:"; sort -k2 -g build/cmrr-tail/$$bench-$$corner.txt | head -3; \
	done; done

# Sequencer bench and reset test in Icarus
logic:
	benches/logic/run.sh $(CURDIR)/build/logic

# Stock OpenROAD flow of the sequencer, timed at slow and fast
flow:
	flow/run.sh $(CURDIR)/build/flow

# Block benches, outside signoff
# Each corner's process, resistor and capacitor models, temperature and supplies. The first
# three are the signoff corners, the rest the crossings of the specification's ranges.
# The deck runs on KLU, as every signoff configuration does.
MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models
corner_tt := tt typ 27 3.3 1.2
corner_ss_0C := ss wcs 0 3.0 1.08
corner_ff_70C := ff bcs 70 3.6 1.32
corner_ss_0C_hi := ss wcs 0 3.6 1.08
corner_ff_70C_lo := ff bcs 70 3.0 1.08
corner_ss_bcs := ss bcs 0 3.0 1.08
corner_ff_wcs := ff wcs 70 3.6 1.32
corner_words = $(word $(1),$(corner_$(CORNER)))

block: netlists rtl
	@test -n "$(corner_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 1; }
	@test -f benches/blocks/$(BENCH).sp || { echo "no block bench $(BENCH)"; exit 1; }
	@mkdir -p build/blocks/$(BENCH)/$(CORNER)
	@cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/blocks/$(BENCH)/$(CORNER)/
	@{ head -1 benches/blocks/$(BENCH).sp; echo "* corner $(CORNER), written by make"; \
	  for lib in cornerMOSlv.lib:mos_$(call corner_words,1) cornerMOShv.lib:mos_$(call corner_words,1) \
	    cornerRES.lib:res_$(call corner_words,2) cornerCAP.lib:cap_$(call corner_words,2) \
	    cornerDIO.lib:dio_$(call corner_words,1); do \
	    echo ".lib $(MODELS)/$${lib%%:*} $${lib##*:}"; done; \
	  echo ".temp $(call corner_words,3)"; \
	  echo ".param vdd=$(call corner_words,4) vddl=$(call corner_words,5)"; \
	  echo ".option klu"; \
	  tail -n +2 benches/blocks/$(BENCH).sp; \
	} > build/blocks/$(BENCH)/$(CORNER)/$(BENCH).sp
	@echo "block bench $(BENCH) at $(CORNER)"
	@cd build/blocks/$(BENCH)/$(CORNER) && ROOT=$(CURDIR) ngspice -b $(BENCH).sp > run.log 2>&1; \
	  status=$$?; grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log; \
	  if [ $$status -ne 0 ] || grep -q -E '^Error|[Ee]rror:' run.log; then echo "block bench $(BENCH) failed, see build/blocks/$(BENCH)/$(CORNER)/run.log"; exit 1; fi

# Each run's CPU time (user and system of signoff and every tool that it starts) is printed after
# its verdict, for the README's table of configurations.
signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  bash -c 'TIMEFORMAT="time of $$0: %U s user, %S s system, %R s wall"; time signoff run $$0' $$config || exit 1; \
	done

PYTHON_EXE ?= python3

plots:
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/make_plots.py build/signoff/shipro/spec
	for cell in $(LAYOUTS); do $(PYTHON_EXE) doc/plots/layout.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build
