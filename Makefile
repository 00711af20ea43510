# GASPIX build, tests and sign-off

SHELL := /bin/bash
export TMPDIR ?= /tmp
HOME ?= /tmp
XSCHEMRC := xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
SPOT ?= 5
CORNER ?= tt
SEED_JOBS ?= 3

.PHONY: all netlist rtl layout layout-png generated check tests signoff frame integration trip-seeds frame-seeds crossings logic sun-sweep latency-sweep trip-sweep powerup-slow offset-seeds clean

all: netlist rtl layout

# Netlist the analog top with xschem
netlist: build/xschem/gaspix.spice

build/xschem/gaspix.spice: xschem/gaspix.sch $(wildcard xschem/*.sym) $(XSCHEMRC)
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	cd build/xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile ../../$(XSCHEMRC) -o . ../../xschem/gaspix.sch
	@test -s $@ || { echo "netlist: xschem wrote no $@"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist: a symbol is missing"; rm -f $@; exit 1; }
	@grep -q '^\.subckt gaspix ' $@ || { echo "netlist: no gaspix subcircuit in $@"; rm -f $@; exit 1; }
	@echo "netlist: $@ has $$(grep -c '^x' $@) block instances"

# Compile the centroid logic for d_cosim
rtl: build/rtl/centroid.vvp

build/rtl/centroid.vvp: rtl/centroid.sv rtl/centroid_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/centroid_cosim.sv rtl/centroid.sv

build/rtl/centroid_tb.vvp: rtl/centroid.sv tests/centroid_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ tests/centroid_tb.sv rtl/centroid.sv

# Draw the pixel array in Magic
layout: build/layout/pixel_array.gds

build/layout/pixel_array.gds: layout/pixel_array.tcl
	@test -d "$(PDK_ROOT)/sky130A" || { echo "layout: PDK_ROOT does not hold sky130A"; exit 1; }
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pixel_array.tcl < /dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# Plot the array and one pixel into doc/ with KLayout
layout-png: build/layout/pixel_array.gds
	$(PYTHON_EXE) tools/layout_png.py

# Regenerate the generated sources and compare them with the committed ones
generated:
	@mkdir -p build/generated
	@for file in analog/pixel_array.spice benches/spots.sp benches/light.sp benches/select.sp benches/graded_spot.sp xschem/gaspix.sch xschem/pixel_array.sym; do cp $$file build/generated/; done
	tclsh tools/pixel_array.tcl
	tclsh tools/spots.tcl
	tclsh tools/xschem_top.tcl
	@status=0; for file in analog/pixel_array.spice benches/spots.sp benches/light.sp benches/select.sp benches/graded_spot.sp xschem/gaspix.sch xschem/pixel_array.sym; do \
	  cmp -s $$file build/generated/$$(basename $$file) || { echo "generated: $$file differs from its generator's output"; status=1; }; \
	done; exit $$status

# Run the project's own tests
tests: all generated build/rtl/centroid_tb.vvp
	vvp -n build/rtl/centroid_tb.vvp | tee build/rtl/centroid_tb.log
	@grep -qx '[0-9]* passed, 0 failed' build/rtl/centroid_tb.log || { echo "tests: centroid testbench failed"; exit 1; }
	tclsh tests/test_measure.tcl
	tclsh tests/test_readout.tcl
	tclsh tests/test_map.tcl
	tclsh tests/test_seeds.tcl
	tclsh tests/test_sun_sweep.tcl
	tclsh tests/test_latency_sweep.tcl
	tclsh tests/test_trip_sweep.tcl
	tclsh tests/test_trip_check.tcl
	tclsh tests/test_trip_bench.tcl
	tclsh tests/test_flow.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_corner_table.tcl
	tclsh tests/test_bias.tcl
	tclsh tests/test_edges.tcl
	tclsh tests/test_release.tcl
	tclsh tests/test_offset_seeds.tcl

# Run the sign-off on every configuration
signoff: all
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	  test $$status -eq 0 || exit $$status; \
	done

check: tests signoff

# Whole macro at one corner with one spot
frame: all
	signoff sim signoff/gaspix.toml frame --corner $(CORNER) --at spot=$(SPOT)

# Frames at 2, 3, 4 and 5 nA at every corner, recorded in doc/integration_threshold.rst
integration: all
	@mkdir -p build/integration
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/gaspix.toml frame --corner $$corner --at lit=2e-9,3e-9,4e-9,5e-9 --out build/integration/$$corner \
	    | tee build/integration/$$corner.log; \
	done
	tclsh tools/integration_table.tcl "commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with local changes')" \
	  build/integration/tt.log build/integration/ss_cold.log build/integration/ff_hot.log

# Trip array bench over 30 mismatch seeds at four corners, recorded in doc/trip_seeds.rst
trip-seeds: all
	tclsh tools/trip_seeds.tcl 30 $(SEED_JOBS)

# Trip fixture against the 64-pixel array at the trip row's 12 points and the 3 trim points, recorded in doc/trip_check.rst
.PHONY: trip-check
TRIP_JOBS ?= 2
trip-check: all
	tclsh tools/trip_check.tcl $(TRIP_JOBS)

# Offset bench over 100 mismatch seeds at each corner, recorded in doc/offset_seeds.rst
offset-seeds: all
	tclsh tools/offset_seeds.tcl 100 $$(nproc)

# Frames at spots 5 and 10 over 10 mismatch seeds at the cold and hot ends, recorded in doc/frame_seeds.rst
frame-seeds: all
	tclsh tools/frame_seeds.tcl 10 $$(nproc)

# Each block's shortest bench at the crossing corners, recorded in doc/crossings.rst
crossings: all
	tclsh tools/crossings.tcl $$(nproc)

# Code against sun angle on the model, recorded in doc/sun_sweep.rst
sun-sweep:
	tclsh tools/sun_sweep.tcl "commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with local changes')"

# Latency against photocurrent on the model, recorded in doc/latency_sweep.rst
latency-sweep:
	tclsh tools/latency_sweep.tcl "commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with local changes')"

# Trip photocurrent against temperature at both supplies, recorded in doc/trip_sweep.rst
trip-sweep: all
	tclsh tools/trip_sweep.tcl "commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with local changes')"

# Power-up on a 5 ms ramp with rst_n tied to the supply, three corners at once, recorded in doc/powerup_slow.rst
powerup-slow: all
	tclsh tools/powerup_slow.tcl "commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with local changes')"

# Logic testbench and reset test around the macro model, compiled afresh each run
logic:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/logic_tb.vvp benches/logic_tb.sv model/gaspix_model.sv rtl/centroid.sv
	iverilog -g2012 -Wall -o build/logic/logic_reset_tb.vvp benches/logic_reset_tb.sv model/gaspix_model.sv rtl/centroid.sv
	vvp -n build/logic/logic_tb.vvp
	vvp -n build/logic/logic_reset_tb.vvp

clean:
	rm -rf build

# Centroid logic through the stock OpenROAD flow
.PHONY: flow
flow:
	tclsh flow/run.tcl
