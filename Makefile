# cunsc: fifth-order elliptic SC low-pass filter on IHP SG13G2.
#   make        the main job: capacitors from the prototype, then the whole filter at typical (tone, power),
#               printing its figures
#   make test   what CI runs: the project's own tests, then `signoff run` on every configuration
# Other targets are listed by `make help`.

SHELL := /bin/bash
TCLSH ?= tclsh
SIGNOFF ?= signoff
CFG := signoff/cunsc.toml
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS_DRAWN := cunsc_ota cunsc_bias cunsc_tg

.PHONY: all main caps check-caps test unit signoff help powerup fullstep rtl-test synth clean layout reduced stab-allowance \
        flow thd-full psrr-full model

all: main

help:
	@echo "make            capacitors and the drawn core, then the whole filter at typical: tone and power"
	@echo "make test       own tests (tcltest, RTL bench), then signoff run on every configuration in signoff/"
	@echo "make layout     draw cunsc_ota, cunsc_bias and cunsc_tg (Magic) into build/layout/"
	@echo "make reduced    the drawn OTA and bias extracted and reduced for the whole filter (build/reduced/)"
	@echo "make caps       regenerate spice/cunsc_caps.sp, spice/cunsc_loads.sp, model/ and the capgen report"
	@echo "make powerup    recorded run: power-up orders and ramps, EN low and high (outside CI)"
	@echo "make fullstep   recorded run: full-range step at slow (outside CI)"
	@echo "make stab-allowance  recorded run: the OTA's loop on the schematic with the layout allowance (CORNER=fast)"
	@echo "make thd-full   recorded run: thd over 1,000 clock cycles, 512-sample fit (CORNER=tt)"
	@echo "make psrr-full  recorded run: psrr over 1,000 clock cycles, 512-sample fit (CORNER=tt)"
	@echo "make model      the ladder's timed model at CORNER (default tt) from its block runs, nominal only"
	@echo "make flow       the control logic through the stock ORFS flow into build/flow/: slacks and DRC count"

# ---- generated files ---------------------------------------------------------------------------------------
design/c05_20_51.tbl: design/protogen.tcl design/elliptic.tcl
	$(TCLSH) design/protogen.tcl 20 51 > $@.tmp && mv $@.tmp $@

caps: design/c05_20_51.tbl
	$(TCLSH) design/capgen.tcl design/c05_20_51.tbl

# the committed generated files must equal what their generators give now
check-caps:
	@rm -rf build/regen && mkdir -p build/regen
	$(TCLSH) design/protogen.tcl 20 51 > build/regen/c05_20_51.tbl
	diff -u design/c05_20_51.tbl build/regen/c05_20_51.tbl
	$(TCLSH) design/capgen.tcl design/c05_20_51.tbl --out build/regen
	for f in spice/cunsc_caps.sp spice/cunsc_loads.sp model/cunsc_caps.svh model/cunsc_step_ideal.txt model/cunsc_modes.txt \
	         design/capgen_report.txt; do diff -u $$f build/regen/$$f || exit 1; done
	@echo "generated files match their generators"

synth:
	$(MAKE) -C syn

# ---- drawn core (never committed: build/layout/) -------------------------------------------------------------
layout: $(CELLS_DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.magic.log 2>&1 < /dev/null \
	  || { tail -n 30 build/layout/$*.magic.log; exit 1; }
	@test -s $@ || { tail -n 30 build/layout/$*.magic.log; echo "$@ was not written"; exit 1; }

# ---- main job ----------------------------------------------------------------------------------------------
# tone and power at tt side by side (two ngspice runs of one thread each)
main: caps layout reduced
	@mkdir -p build
	$(SIGNOFF) sim $(CFG) power --corner tt > build/main_power.txt 2>&1 & pid=$$!; \
	  $(SIGNOFF) sim $(CFG) tone --corner tt; rc=$$?; wait $$pid || rc=1; cat build/main_power.txt; exit $$rc

# ---- the drawn core's netlists for whole-filter runs: Magic's extraction reduced (layout/reduce_extracted.py) ---
CORE_REDUCED := cunsc_ota cunsc_bias
RESISTOR_LIB := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib
PYTHON ?= $(or $(PYTHON_EXE),python3)
reduced: $(CORE_REDUCED:%=build/reduced/%.spice)

build/reduced/%.spice: build/layout/%.gds layout/reduce_extracted.py
	@mkdir -p build/reduced
	$(SIGNOFF) extract signoff/cunsc_ota.toml $*
	$(PYTHON) layout/reduce_extracted.py --ground vss --resistor-lib $(RESISTOR_LIB) build/extracted/$*.spice \
	  > $@.tmp && mv $@.tmp $@

# ---- recorded runs kept outside CI (doc/runs.md; not part of make test) ----------------------------------------
# power-up cases at CORNER (default tt); POWERUP_CASES=... runs a subset, POWERUP_JOBS=1 one ngspice at a time
powerup:
	$(SIGNOFF) sim benches/recorded.toml powerup --corner $(or $(CORNER),tt)

# full-range step at slow (plan R5)
fullstep:
	$(SIGNOFF) sim benches/recorded.toml fullstep --corner $(or $(CORNER),slow)

# the OTA's loop on the schematic with the layout allowance at CORNER (default fast; plan R14)
stab-allowance:
	$(SIGNOFF) sim benches/recorded.toml stab --corner $(or $(CORNER),fast)

# full-length stretch runs at CORNER (default tt)
thd-full:
	$(SIGNOFF) sim benches/recorded.toml thd_full --corner $(or $(CORNER),tt)

psrr-full:
	$(SIGNOFF) sim benches/recorded.toml psrr_full --corner $(or $(CORNER),tt)

model: layout reduced
	$(SIGNOFF) sim $(CFG) model --corner $(or $(CORNER),tt) --samples 0

flow:
	sh flow/run.sh

# ---- tests (CI) --------------------------------------------------------------------------------------------
unit: check-caps
	$(TCLSH) tests/capgen.test
	$(TCLSH) tests/meas.test
	$(TCLSH) tests/noise.test
	$(TCLSH) tests/wfrun.test
	$(TCLSH) tests/chain.test
	$(TCLSH) tests/blockmeas.test
	$(TCLSH) tests/rules.test
	$(TCLSH) tests/reduce.test
	$(TCLSH) tests/logic.test
	$(TCLSH) tests/flow.test
	$(TCLSH) tests/model.test
	python3 -m unittest tests/test_plots.py
	$(MAKE) rtl-test

rtl-test:
	$(MAKE) -C syn test

# every configuration in signoff/: the whole filter's in the background with all its benches started at once (16
# jobs on 8 cores: the block benches fill the cores beside the long whole-filter runs), the drawn blocks' beside
# it at a lower priority and two simulations at a time; a failure in one still runs the others; the whole
# filter's verdict last
signoff: layout reduced
	@echo "signoff/pending:"; cat signoff/pending
	@mkdir -p build; rc=0; \
	  $(SIGNOFF) run $(CFG) -j 16 > build/signoff_cunsc.txt 2>&1 & pid=$$!; \
	  for c in signoff/cunsc_ota.toml signoff/cunsc_bias.toml; do \
	    echo "==== signoff run $$c"; nice -n 5 $(SIGNOFF) run $$c -j 2 || rc=1; done; \
	  wait $$pid || rc=1; echo "==== signoff run $(CFG)"; cat build/signoff_cunsc.txt; exit $$rc

test: unit signoff

clean:
	rm -rf build
