PYTHON ?= python3
SIGNOFF ?= signoff

SOURCES := $(wildcard tel/*.py tel/cells/*.py tech/*.toml cells/*.toml)
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all gds views block check test signoff sizing sr2tel-sizing and2-rails and2-keeper order-check dffr-fall-check characterise delta delta-cone delta-block clean

all: gds block

gds: build/.views

build/.views: $(SOURCES)
	$(PYTHON) -m tel.views --gds build/gds --lef build/lef --verilog build/verilog --pins build/doc/pins
	@touch $@

# copy the freshly built views into the committed ones
views: build/.views build/.specify
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p doc/pins && cp build/doc/pins/*.rst doc/pins/
	mkdir -p lib && cp build/lib/*.lib lib/

test: build/.views
	$(call TIMED,$(PYTHON) -m pytest -q tests,test)

signoff: build/.views build/.specify build/block/6_final.gds build/block/clock_arrival.csv
	$(call TIMED,$(SIGNOFF) run signoff/tel.toml,signoff)

check: test sizing sr2tel-sizing and2-rails and2-keeper signoff order-check dffr-fall-check delta-cone

# keeper and delay sizing of TEL_INV at schematic level
sizing:
	@mkdir -p build
	$(call TIMED,ngspice -b benches/tel_inv_sizing.sp > build/sizing.txt 2>&1 && ! grep -q '^Error' build/sizing.txt || { tail -40 build/sizing.txt; false; },sizing)
	@sed -n -E '/^(typ|slow|calibration)_/p' build/sizing.txt

# delays, delta, charge, setup and hold of SR2TEL_X1 at schematic level
sr2tel-sizing:
	@mkdir -p build
	$(call TIMED,ngspice -b benches/sr2tel_sizing.sp > build/sr2tel_sizing.txt 2>&1 && ! grep -q '^Error' build/sr2tel_sizing.txt || { tail -40 build/sr2tel_sizing.txt; false; },sr2tel-sizing)
	@sed -n -E '/^(typ|slow|calibration)_/p' build/sr2tel_sizing.txt

# the extracted cells, for the characteriser and the cells' own testbenches
build/extracted/%.spice: build/.views cells/%.cdl
	$(call TIMED,$(SIGNOFF) extract signoff/tel.toml $*,extract)

# Liberty at typ and slow from the extracted cells, then the Verilog delays from the typical one
CHARACTERISED := TEL_INV TEL_AND2 SR2TEL_X1 TEL_DFFR
CHARACTERISE_SOURCES := $(wildcard tel/characterise/*.py) signoff/tel.limits.toml

characterise: build/.lib

build/.lib: $(CHARACTERISED:%=build/extracted/%.spice) $(CHARACTERISE_SOURCES)
	$(call TIMED,$(PYTHON) -m tel.characterise $(CHARACTERISED) --workers 2,characterise)
	@touch $@

build/.specify: build/.lib build/.views tel/specify.py tel/definition.py
	$(PYTHON) -m tel.specify $(CHARACTERISED) --lib build/lib/tel_typ_1p20V_25C.lib --out build/verilog
	@touch $@

# rail delays, output delta and wiring capacitance of the extracted TEL_AND2
and2-rails: build/extracted/TEL_AND2.spice
	@mkdir -p build/and2
	$(call TIMED,ngspice -b benches/tel_and2_rails.sp > build/and2/rails.txt 2>&1 && ! grep -q '^Error' build/and2/rails.txt || { tail -40 build/and2/rails.txt; false; },and2-rails)
	@sed -n -E '/^(typ|slow|calibration)_/p' build/and2/rails.txt

# keeper of the extracted TEL_AND2 against charge sharing, noise and leakage
and2-keeper: build/extracted/TEL_AND2.spice
	@mkdir -p build/and2
	$(call TIMED,ngspice -b benches/tel_and2_keeper.sp > build/and2/keeper.txt 2>&1 && ! grep -q '^Error' build/and2/keeper.txt || { tail -40 build/and2/keeper.txt; false; },and2-keeper)
	@sed -n -E '/^(typ|slow|calibration)_/p' build/and2/keeper.txt

# second simulation of one point of the order bench, against the values of the last signoff run
order-check: build/extracted/TEL_AND2.spice build/extracted/SR2TEL_X1.spice build/extracted/TEL_DFFR.spice
	$(call TIMED,$(PYTHON) -m tel.order_check,order-check)

# second simulation of one point of TEL_DFFR's fall bench, against the values of the last signoff run
dffr-fall-check: build/extracted/TEL_DFFR.spice
	$(call TIMED,$(PYTHON) -m tel.dffr_fall_check,dffr-fall-check)

# S-box block: yosys and the dual-rail mapper
BLOCK_SOURCES := block/sbox.v tel/block.py $(wildcard tel/cells/*.py cells/*.toml)

block: build/block/6_final.gds build/block/clock_arrival.csv

build/block/sbox_tel.v: $(BLOCK_SOURCES)
	$(call TIMED,$(PYTHON) -m tel.block --rtl block/sbox.v --top sbox --out build/block,map)

# place and route in OpenROAD, then one GDS with the kit's and the library's cells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_SOURCES := block/place_route.tcl block/route_report.tcl block/sbox.sdc lef/tel_site.lef lib/tel_typ_1p20V_25C.lib
CLOCK_SOURCES := block/clock_report.tcl block/clock_figures.tcl block/sbox.sdc lib/tel_typ_1p20V_25C.lib lib/tel_slow_1p08V_125C.lib

build/block/6_final.odb: build/block/sbox_tel.v build/.views $(LAYOUT_SOURCES)
	$(call TIMED,NETLIST=$< TOP=sbox_tel LEF_DIR=build/lef OUT_DIR=build/block openroad -exit -no_init block/place_route.tcl > build/block/place_route.log 2>&1 || { tail -40 build/block/place_route.log; false; },place_route)
	@grep '^place_route:' build/block/place_route.log
	@cat build/block/6_final.txt

# CLK arrivals at both corners from the routed block and its parasitics
build/block/clock_arrival.csv: build/block/6_final.odb $(CLOCK_SOURCES)
	$(call TIMED,openroad -exit -no_init block/clock_report.tcl > build/block/clock_report.log 2>&1 || { tail -20 build/block/clock_report.log; false; },clock_report)
	@grep '^clock_report:' build/block/clock_report.log
	@grep -E '^(corner|sinks|buffers|dummy|TEL CLK)' build/block/clock.txt

build/block/6_final.gds: build/block/6_final.odb block/merge_gds.py
	$(call TIMED,$(KLAYOUT_PYTHON) block/merge_gds.py build/block/6_final.def $@ --top sbox_tel,merge)

# delta study: the rail-timing bench at both corners, then its report
delta: block
	$(call TIMED,$(SIGNOFF) sim signoff/tel.toml railtime --samples 0 -j 2,delta)
	$(PYTHON) -m tel.railtime report --runs build/signoff/tel.sim.railtime/spec/railtime --out build/delta/report.md

# transistor-level run of the worst TEL_DFFR input's fan-in cone at slow, against the rail-timing
# pass of the last signoff run
delta-cone: $(CHARACTERISED:%=build/extracted/%.spice)
	$(call TIMED,$(PYTHON) -m tel.railtime.cone,delta-cone)

# the whole block with its clock tree, two vectors at both corners, outside CI
delta-block: $(CHARACTERISED:%=build/extracted/%.spice)
	$(call TIMED,$(PYTHON) -m tel.railtime.cone --block --out build/delta/block.txt,delta-block)

clean:
	rm -rf build
