PYTHON ?= python3
SIGNOFF ?= signoff

SOURCES := $(wildcard tel/*.py tel/cells/*.py tech/*.toml cells/*.toml)
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all gds views check test signoff sizing clean

all: gds

gds: build/.views

build/.views: $(SOURCES)
	$(PYTHON) -m tel.views --gds build/gds --lef build/lef --verilog build/verilog --pins build/doc/pins
	@touch $@

# copy the freshly built views into the committed ones
views: build/.views
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p doc/pins && cp build/doc/pins/*.rst doc/pins/

test: build/.views
	$(call TIMED,$(PYTHON) -m pytest -q tests,test)

signoff: build/.views
	$(call TIMED,$(SIGNOFF) run signoff/tel.toml,signoff)

check: test sizing signoff

# keeper and delay sizing of TEL_INV at schematic level
sizing:
	@mkdir -p build
	$(call TIMED,ngspice -b benches/tel_inv_sizing.sp > build/sizing.txt 2>&1 || { tail -40 build/sizing.txt; false; },sizing)
	@sed -n -E '/^(typ|slow|calibration)_/p' build/sizing.txt

clean:
	rm -rf build
