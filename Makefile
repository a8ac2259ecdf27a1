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
	@echo "make              capacitors and the drawn core, then the whole filter at typical: tone and power side by side"
	@echo "make test         what CI runs: make unit, then signoff run on every configuration in signoff/"
	@echo "make unit         own tests: generated files, tcltest suites, plot readers, the logic bench on RTL and gates"
	@echo "make signoff      signoff run on signoff/cunsc.toml, cunsc_ota.toml and cunsc_bias.toml (needs layout, reduced)"
	@echo "make layout       draw cunsc_ota, cunsc_bias and cunsc_tg (Magic) into build/layout/"
	@echo "make reduced      the drawn OTA and bias extracted and reduced for the whole filter (build/reduced/)"
	@echo "make caps         regenerate spice/cunsc_caps.sp, spice/cunsc_loads.sp, model/ and the capgen report"
	@echo "make check-caps   the committed generated files against their generators"
	@echo "make synth        make -C syn: syn/cunsc_ctrl.v (Yosys) and spice/cunsc_ctrl_gates.sp (syn/gates2spice.tcl)"
	@echo "make rtl-test     make -C syn test: netlists against their generators, tests/ctrl_tb.sv on RTL and gates"
	@echo "                  (make -C syn logic RUN=DIR: the sign-off's logic bench, prints failures = N)"
	@echo "make model        the ladder's timed model at CORNER (default tt) from its block runs, nominal only"
	@echo "make flow         the control logic through the stock ORFS flow into build/flow/: slacks and DRC count"
	@echo "signoff sim $(CFG) por --corner NAME --samples 0   V_on, V_off, bias_ok's edges and work_v at one corner"
	@echo "make clean        remove build/"
	@echo ""
	@echo "Recorded runs kept outside CI (benches/recorded.toml, results in doc/runs.md):"
	@echo "make powerup      power-up cases at CORNER (default tt); POWERUP_CASES=\"NAME ...\" a subset,"
	@echo "                  POWERUP_JOBS=1 one ngspice at a time, POWERUP_TMAX=20n the maximum step (default 60n)"
	@echo "make fullstep     full-range step at CORNER (default slow)"
	@echo "make stab-allowance  the OTA's loops on the schematic with the layout allowance at CORNER (default fast)"
	@echo "make thd-full     thd over 1,000 clock cycles, 512-sample fit (CORNER=tt)"
	@echo "make psrr-full    psrr over 1,000 clock cycles, 512-sample fit (CORNER=tt)"
	@echo "make von-ramp     the whole filter from VDD = 2.1 V through V_on at 3 V/ms against a clean start (CORNER=tt, OUT=DIR)"
	@echo "make power-corner power at CORNER (default slow, OUT=DIR); LOGIC=icarus the logic in Icarus, VDDD's figure then not the chip's"
	@echo "signoff sim benches/crossings.toml BENCH --corner NAME   a block bench at one of five crossings"
	@echo ""
	@echo "Tools:"
	@echo "tclsh design/protogen.tcl RHO_PERCENT THETA_DEG > design/c05_20_51.tbl   the C05 prototype table"
	@echo "tclsh design/tone_window.tcl [--ready T] [--t0 T] [--fade T] [--stop T] [--n N]   the tone window's cost"
	@echo "python3 layout/png.py GDS PNG [WIDTH]   a layout picture for doc/ (or klayout -zz -r layout/png.py -rd gds=.. -rd png=..)"
	@echo "meas/README.md lists the measurement scripts and command benches with their options and figures."

# ---- GENERATED FILES ----
design/c05_20_51.tbl: design/protogen.tcl design/elliptic.tcl
	$(TCLSH) design/protogen.tcl 20 51 > $@.tmp && mv $@.tmp $@

caps: design/c05_20_51.tbl
	$(TCLSH) design/capgen.tcl design/c05_20_51.tbl

# committed generated files against their generators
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

# ---- DRAWN CORE ----
layout: $(CELLS_DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.magic.log 2>&1 < /dev/null \
	  || { tail -n 30 build/layout/$*.magic.log; exit 1; }
	@test -s $@ || { tail -n 30 build/layout/$*.magic.log; echo "$@ was not written"; exit 1; }

# ---- MAIN JOB ----
# tone and power at tt side by side
main: caps layout reduced
	@mkdir -p build
	$(SIGNOFF) sim $(CFG) power --corner tt > build/main_power.txt 2>&1 & pid=$$!; \
	  $(SIGNOFF) sim $(CFG) tone --corner tt; rc=$$?; wait $$pid || rc=1; cat build/main_power.txt; exit $$rc

# ---- REDUCED EXTRACTION ----
CORE_REDUCED := cunsc_ota cunsc_bias
RESISTOR_LIB := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib
PYTHON ?= $(or $(PYTHON_EXE),python3)
reduced: $(CORE_REDUCED:%=build/reduced/%.spice)

build/reduced/%.spice: build/layout/%.gds layout/reduce_extracted.py
	@mkdir -p build/reduced
	$(SIGNOFF) extract signoff/cunsc_ota.toml $*
	$(PYTHON) layout/reduce_extracted.py --ground vss --resistor-lib $(RESISTOR_LIB) build/extracted/$*.spice \
	  > $@.tmp && mv $@.tmp $@

# ---- RECORDED RUNS OUTSIDE CI ----
powerup:
	$(SIGNOFF) sim benches/recorded.toml powerup --corner $(or $(CORNER),tt)

fullstep:
	$(SIGNOFF) sim benches/recorded.toml fullstep --corner $(or $(CORNER),slow)

stab-allowance:
	$(SIGNOFF) sim benches/recorded.toml stab --corner $(or $(CORNER),fast)

thd-full:
	$(SIGNOFF) sim benches/recorded.toml thd_full --corner $(or $(CORNER),tt)

psrr-full:
	$(SIGNOFF) sim benches/recorded.toml psrr_full --corner $(or $(CORNER),tt)

.PHONY: von-ramp power-corner
von-ramp:
	$(SIGNOFF) sim benches/recorded.toml von_ramp --corner $(or $(CORNER),tt) $(if $(OUT),--out $(OUT))

power-corner:
	$(SIGNOFF) sim benches/recorded.toml $(if $(filter icarus,$(LOGIC)),power_icarus,power) --corner $(or $(CORNER),slow) $(if $(OUT),--out $(OUT))

# output offset estimate: OTA samples at -40, 27 and 85 C through capgen's DC gains
.PHONY: offset
OFFSET_SAMPLES ?= 120
offset: layout reduced
	$(SIGNOFF) sim benches/offset.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j 2 --out build/offset/signoff
	$(TCLSH) meas/offset.tcl build/offset/signoff/spec/values.csv --report design/capgen_report.txt

model: layout reduced
	$(SIGNOFF) sim $(CFG) model --corner $(or $(CORNER),tt) --samples 0

flow:
	sh flow/run.sh

# ---- TESTS ----
unit: check-caps
	$(TCLSH) tests/capgen.test
	$(TCLSH) tests/offset.test
	$(TCLSH) tests/meas.test
	$(TCLSH) tests/noise.test
	$(TCLSH) tests/wfrun.test
	$(TCLSH) tests/chain.test
	$(TCLSH) tests/blockmeas.test
	$(TCLSH) tests/por.test
	$(TCLSH) tests/dips.test
	$(TCLSH) tests/rules.test
	$(TCLSH) tests/reduce.test
	$(TCLSH) tests/logic.test
	$(TCLSH) tests/flow.test
	$(TCLSH) tests/model.test
	$(TCLSH) tests/von_ramp.test
	python3 -m unittest tests/test_plots.py
	$(MAKE) rtl-test

rtl-test:
	$(MAKE) -C syn test

# The whole filter's configuration runs in the background with its 16 jobs at once, so that the block benches
# fill the cores beside the long whole-filter runs. The drawn blocks' run beside it at a lower priority.
signoff: layout reduced
	@echo "signoff/pending:"; cat signoff/pending
	@mkdir -p build; rc=0; \
	  $(SIGNOFF) run $(CFG) -j 16 > build/signoff_cunsc.txt 2>&1 & pid=$$!; \
	  $(SIGNOFF) run signoff/cunsc_bias.toml -j 2 > build/signoff_cunsc_bias.txt 2>&1 & pidb=$$!; \
	  echo "==== signoff run signoff/cunsc_ota.toml"; nice -n 5 $(SIGNOFF) run signoff/cunsc_ota.toml -j 2 || rc=1; \
	  wait $$pidb || rc=1; echo "==== signoff run signoff/cunsc_bias.toml"; cat build/signoff_cunsc_bias.txt; \
	  wait $$pid || rc=1; echo "==== signoff run $(CFG)"; cat build/signoff_cunsc.txt; exit $$rc

test: unit signoff

clean:
	rm -rf build
