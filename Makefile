# DULCE build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
HEADERS := $(addprefix build/header/,tt.spice ss.spice ff.spice tt_mm.spice ss_high.spice ff_low.spice stdcells.spice)
CONFIGS := $(wildcard signoff/*.toml)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DETECTOR_SCRIPTS := layout/dulce_detector.tcl layout/detector_procs.tcl $(wildcard layout/det_*.tcl)
PUMP_LEAVES := $(addprefix build/layout/,pump_bias.mag pump_source.mag pump_sink.mag pump_buffer.mag)

.PHONY: all netlists headers layout layout-png loop check test signoff crossings model-compare offset-mismatch trim-procedure datasheet-plots clean

all: netlists layout

netlists: $(NETLISTS)

layout: build/layout/dulce_core.mag

headers: $(HEADERS)

# netlists of the leaf cells
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; exit 1)

# layouts of the detector, the pump and the core
# Each script deletes its cell before drawing it, so a script that stops early leaves no .mag behind.
build/layout/dulce_detector.mag: $(DETECTOR_SCRIPTS)
	@mkdir -p build/layout
	$(MAGIC) layout/dulce_detector.tcl < /dev/null > build/layout/dulce_detector.log 2>&1
	@test -s $@ || (cat build/layout/dulce_detector.log; echo "magic wrote no $@"; exit 1)

build/layout/pump_%.mag: layout/pump_%.tcl layout/pump_procs.tcl
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/pump_$*.log 2>&1
	@test -s $@ || (cat build/layout/pump_$*.log; echo "magic wrote no $@"; exit 1)

build/layout/dulce_pump.mag: layout/dulce_pump.tcl layout/pump_procs.tcl $(PUMP_LEAVES)
	$(MAGIC) layout/dulce_pump.tcl < /dev/null > build/layout/dulce_pump.log 2>&1
	@test -s $@ || (cat build/layout/dulce_pump.log; echo "magic wrote no $@"; exit 1)

build/layout/dulce_core.mag: layout/dulce_core.tcl layout/pump_procs.tcl build/layout/dulce_detector.mag build/layout/dulce_pump.mag
	$(MAGIC) layout/dulce_core.tcl < /dev/null > build/layout/dulce_core.log 2>&1
	@test -s $@ || (cat build/layout/dulce_core.log; echo "magic wrote no $@"; exit 1)
	@grep "^dulce_core: " build/layout/dulce_core.log

# picture of the core for the documents, with KLayout's Python
layout-png: build/layout/dulce_core.mag
	$(PYTHON_EXE) tools/layout_png.py build/layout/dulce_core.mag doc/dulce_core_layout.png

# model headers for hand runs
build/header/stdcells.spice:
	@mkdir -p build/header
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > $@

build/header/%.spice: tools/kit_header.py
	@mkdir -p build/header
	$(PYTHON) tools/kit_header.py $* > $@

loop: netlists layout
	signoff sim signoff/dulce.toml loop --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# crossed corners, outside CI
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_plow ff_hot_phigh sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES ?= vco vco_latch weights startup buffer

crossings: netlists layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		echo "crossing $$bench at $$corner"; \
		signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$${bench}_$$corner.log 2>&1 \
			|| echo "crossing $$bench at $$corner: the run failed"; \
		grep -E "^(row |$$bench $$corner:)" build/crossings/$${bench}_$$corner.log | sed "s/^/  /"; \
	done; done

# transistor loop against the model at four starts at tt and ss_cold, outside CI
COMPARE_CORNERS ?= tt ss_cold
model-compare: netlists layout
	@mkdir -p build/compare
	@for corner in $(COMPARE_CORNERS); do \
		echo "signoff sim benches/crossings.toml compare --corner $$corner"; \
		signoff sim benches/crossings.toml compare --corner $$corner --out build/signoff/compare.$$corner \
			> build/compare/$$corner.log 2>&1 || { tail -n 20 build/compare/$$corner.log; exit 1; }; \
		grep -E "_(error|transistors|model) = " build/signoff/compare.$$corner/spec/compare/$$corner/command.log; \
	done

clean:
	rm -rf build

# sampling offset of the core in 20 mismatch samples at tt, outside CI
offset-mismatch: netlists layout
	signoff sim benches/crossings.toml core_offset --corner tt --samples 20 -j 2 --out build/signoff/offset_mismatch

# trim procedure at the pins against the benches' codes, at 1.8 V and 27 C of each process, outside CI
TRIM_CORNERS ?= tt ss_cold ff_hot
trim-procedure: netlists layout
	@mkdir -p build/trim
	@pids=""; for corner in $(TRIM_CORNERS); do \
		echo "signoff sim benches/trim.toml trim --corner $$corner"; \
		signoff sim benches/trim.toml trim --corner $$corner --out build/signoff/trim_procedure.$$corner \
			> build/trim/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "^trim " build/trim/*.log; exit $$status

# clock skew over 20 mismatch samples at tt, outside CI
.PHONY: skew-mismatch
skew-mismatch: netlists layout
	signoff sim benches/crossings.toml skew --corner tt --samples 20
	$(PYTHON) benches/skew_spread.py build/signoff/dulce.sim.skew/spec/skew

# datasheet curves, outside CI
# The lock and Hogge plots read the waveforms of earlier runs, which this target does not start:
# `make loop` for LOOP_WAVEFORM and `signoff sim signoff/dulce.toml hogge --corner tt` for HOGGE_RUN.
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_BENCHES := tuning ratio_curve
DATASHEET_NETLIST ?= schematic
LOOP_WAVEFORM ?= build/signoff/dulce.sim.loop/spec/loop/tt/loop_below/loop.txt
HOGGE_RUN ?= build/signoff/dulce.sim.hogge/spec/hogge/tt

# Each corner gets its own output folder, because every signoff sim empties its folder first.
datasheet-plots: netlists layout
	@mkdir -p build/datasheet
	@for bench in $(DATASHEET_BENCHES); do for corner in $(DATASHEET_CORNERS); do \
		echo "signoff sim benches/datasheet.toml $$bench --corner $$corner"; \
		signoff sim benches/datasheet.toml $$bench --corner $$corner --out build/signoff/datasheet.sim.$$bench.$$corner \
			> build/datasheet/$${bench}_$$corner.log 2>&1 || { cat build/datasheet/$${bench}_$$corner.log; exit 1; }; \
	done; done
	@echo "datasheet-plots: lock transient from $(LOOP_WAVEFORM), Hogge comparison from $(HOGGE_RUN)"
	$(PYTHON) tools/datasheet_plots.py --netlist $(DATASHEET_NETLIST) --loop $(LOOP_WAVEFORM) --hogge $(HOGGE_RUN)
