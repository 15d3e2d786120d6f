PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEM ?= xschem
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

NETLIST_DIR = build/netlist
LEAVES = onest_bias onest_input onest_second onest_output onest_rzcz

.PHONY: netlist results test pz variance plots crossings corner-table model model-fit model-records clean
.DELETE_ON_ERROR:

netlist: $(LEAVES:%=$(NETLIST_DIR)/%.spice)

# Create ~/.xschem first, because xschem can exit without a netlist when it is
# missing (CI runs with an empty HOME). The in-memory undo buffer avoids failures
# when many runs start at once. A missing symbol does not always give a nonzero exit code,
# so the netlist is checked for it.
$(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym
	mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(NETLIST_DIR)) -N $*.spice $<
	grep -q '^\.subckt $* ' $@
	test "$$(grep -ci '^\.\(subckt\|ends\)\b' $@)" = 2
	! grep -qi '^\.\(end\|include\|lib\)\b' $@
	! grep -q 'IS MISSING' $@

# RESULTS AT TYPICAL
# The whole sign-off runs on the extracted layout, then the rows at tt are
# printed from its values.
results: netlist layout
	signoff run signoff/onest.toml
	@awk -F, 'NR > 1 && $$2 ~ /^tt/ { printf "%-20s %-30s %14s %s\n", $$1, $$2, $$3, $$4 }' \
	    build/signoff/onest/spec/values.csv

# TESTS
test: netlist
	python3 -m pytest -q tests

# MODELS FOR THE HAND-RUN DECKS
# The tt models and the kit's spinit, for the decks that run outside signoff.
build/%/header.spice:
	mkdir -p $(@D)
	printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n' "$(PDK_ROOT)" > $@

build/%/.spiceinit:
	mkdir -p $(@D)
	cp $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit $@

# POLE-ZERO TABLE
# ngspice takes the kit's hsa mode only from an init file, so HOME points at a
# copy of the kit's spinit in build/pz. Without it the device capacitances, and
# with them the inner margins, differ from the sign-off benches.
pz: netlist build/pz/header.spice build/pz/.spiceinit
	HOME=$(abspath build/pz) ngspice -b benches/pz.sp > build/pz/pz.log 2>&1
	python3 tools/pole_zero.py build/pz/pz.log > build/pz/table.txt
	{ echo "Written by make pz from benches/pz.sp and tools/pole_zero.py (schematic, tt)."; \
	  echo; cat build/pz/table.txt; } > doc/pole_zero.txt
	cat doc/pole_zero.txt

# IDLE-CURRENT VARIANCE
# Each MOS device's share of the variance of MP's idle current at tt, from its
# threshold sigma and the slope of the idle current against a gate offset
# (schematic). The same spinit as make pz.
variance: netlist build/variance/header.spice build/variance/.spiceinit
	python3 tools/idle_variance.py --header build/variance/header.spice --work build/variance > build/variance/table.txt
	cat build/variance/table.txt

# CROSSINGS
# Every row once at the crossings of the specification's ranges, outside CI. The
# run may end in SIGNOFF FAIL, and its figures are recorded all the same.
crossings: netlist
	signoff run crossings/onest_crossings.toml --only spec || true
	python3 tools/crossings_table.py build/signoff/onest_crossings/spec/values.csv \
	    --run "signoff run crossings/onest_crossings.toml --only spec" \
	    --limits signoff/onest.limits.toml --limits signoff/onest.toml \
	    --limits crossings/onest_crossings.toml > doc/crossings_table.rst

# CORNER TABLE
# From the values of the last whole sign-off run (make results), which this
# target does not start. The table is written only when the values read well.
corner-table:
	python3 tools/corner_table.py build/signoff/onest/spec/values.csv \
	    --run "signoff run signoff/onest.toml" --report build/signoff/onest/report.json \
	    --config signoff/onest.limits.toml --config signoff/onest.toml \
	    --output doc/corner_table.rst

# CURVE PLOTS
plots: netlist
	mkdir -p build/plots
	python3 tools/plot_curves.py

# REAL-NUMBER MODEL
# make model runs the self-checking testbench on the committed fit at tt, in
# Icarus and in Verilator. make model-fit writes that fit again from the model
# bench at tt on the extracted layout.
MODEL_SOURCES = model/onest.sv model/onest_tb.sv
VERILATOR_FLAGS = --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style

model: $(MODEL_SOURCES) model/onest_fit.svh
	mkdir -p build/model
	iverilog -g2012 -DONEST_FIT -Imodel -o build/model/onest_tb.vvp $(MODEL_SOURCES)
	vvp -n build/model/onest_tb.vvp > build/model/icarus.log
	cat build/model/icarus.log
	grep -q '^onest_tb: PASS' build/model/icarus.log
	rm -rf build/model/verilator
	verilator $(VERILATOR_FLAGS) -DONEST_FIT -Imodel --top-module onest_tb \
	    -Mdir build/model/verilator -o onest_tb $(MODEL_SOURCES) > build/model/verilator_build.log
	build/model/verilator/onest_tb > build/model/verilator.log
	cat build/model/verilator.log
	grep -q '^onest_tb: PASS' build/model/verilator.log

model-fit: netlist layout
	rm -rf build/model/fit
	signoff sim signoff/onest.toml model --corner tt --out build/model/fit
	{ echo "// Written by make model-fit from the model bench at tt on the extracted layout."; \
	  cat build/model/fit/spec/model/tt/onest_fit.svh; } > model/onest_fit.svh

# The model bench at every corner, outside CI: the whole ramp, the 1 kHz
# spectrum and the settling of both edges. A corner that fails is recorded too.
MODEL_RECORDS_RUN = signoff sim signoff/onest.toml model -j 3 --out build/model/records
model-records: netlist layout
	rm -rf build/model/records
	$(MODEL_RECORDS_RUN) || true
	python3 tools/model_records.py build/model/records/spec/model \
	    --command "$(MODEL_RECORDS_RUN)" > build/model/records.rst
	mv build/model/records.rst doc/model_records.rst

# LAYOUT
# Magic exits with 0 even when the script fails, so the GDS is removed first
# and must be written again.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png schematic-png

layout: build/layout/onest.gds

build/layout/onest.gds: layout/onest.tcl layout/lib.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/onest.tcl < /dev/null > build/layout/onest.log 2>&1
	! grep -q '^Error' build/layout/onest.log
	test -s $@

layout-png: build/layout/onest.gds
	klayout -zz -r layout/png.py -rd gds=$< -rd png=doc/layout.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# The output stage's drawing for the datasheet, through xschem's SVG print and
# rsvg-convert (Debian's librsvg2-bin), cut to the drawing's extent.
schematic-png: cells/onest_output.sch
	mkdir -p build/schematic $(HOME)/.xschem
	cd build/schematic && $(XSCHEM) -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --command "xschem print svg $(abspath build/schematic/onest_output.svg) 6600 2200 -60 -600 3240 500; exit" \
	    $(abspath cells/onest_output.sch) > xschem.log 2>&1
	rsvg-convert -w 1800 -b white build/schematic/onest_output.svg -o build/schematic/onest_output.png
	python3 -c "from PIL import Image; Image.open('build/schematic/onest_output.png').convert('RGB').quantize(colors=64).save('doc/onest_output.png', optimize=True)"

clean:
	rm -rf build
