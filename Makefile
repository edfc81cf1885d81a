export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := matlo_bias matlo_bbgen matlo_ota matlo_pass matlo_pgcomp matlo_vgood matlo_ls matlo_refilt
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists schematics rtl layout layout-png test system crossings ramps plots clean
all: netlists rtl layout

schematics: $(CELLS:%=cells/%.sch)
netlists: $(NETLISTS)

# schematics are placed from the device lists, and committed with them
cells/%.sch cells/%.sym: cells/%.net tools/schgen.py
	python3 tools/schgen.py $<

# xschem needs its user folder before it netlists
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@

-include rtl/Makefile.inc

# drawn core: magic on the kit's generators, and the schematic that lvs compares with it
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/matlo_ea.gds build/lvs/matlo_ea.spice

# magic exits 0 after some failures, so the gds is removed first and must come back
build/layout/matlo_ea.gds: layout/matlo_ea.tcl layout/cmim.py spice/matlo_ea.spice cells/matlo_ota.net cells/matlo_bbgen.net
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/matlo_ea.tcl > build/layout/magic.log 2>&1 \
	  || { grep -v '^Moving' build/layout/magic.log | tail -20; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# the picture in the documents is redrawn by hand, since it is committed
layout-png: build/layout/matlo_ea.gds
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd out=doc/img/matlo_ea_layout.png

# a drawn block carries no estimated wire loads
build/lvs/matlo_ea.spice: build/netlist/matlo_ota.spice build/netlist/matlo_bbgen.spice spice/matlo_ea.spice
	@mkdir -p build/lvs
	grep -hiv cparasitic $^ > $@

clean:
	rm -rf build

# main job: the whole regulator through its system bench at typical
system: all
	signoff sim signoff/matlo.toml system --corner tt

# tests: the measurement code, then every sign-off configuration in full
test: all
	python3 -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# shortest block benches at the crossings the ranges allow, outside CI
BLOCK_BENCHES := bias bbgen ota pass pgtrip pgcomp vgood ls refilt refilt_line
CROSSINGS := signoff/crossings/matlo_crossings.toml
crossings: all
	@mkdir -p build/crossings
	@{ signoff sim signoff/matlo.toml $(BLOCK_BENCHES) --corner ff_hot --at vdd=1.5 --out build/crossings/ff_hot_1v5; \
	  signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner ff_cold --out build/crossings/ff_cold_2v0; \
	  signoff sim signoff/matlo.toml $(BLOCK_BENCHES) --corner ss_cold --at vdd=2.0 --out build/crossings/ss_cold_2v0; \
	  signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner ss_bcs --out build/crossings/ss_bcs_1v5; \
	  signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner ss_bcs --at vdd=2.0 --out build/crossings/ss_bcs_2v0; \
	  signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner ff_wcs --out build/crossings/ff_wcs_2v0; \
	  signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner ff_wcs --at vdd=1.5 --out build/crossings/ff_wcs_1v5; \
	} 2>&1 | tee build/crossings.log

# vin ramp of 1 ms with EN high at every corner, outside CI
ramps: all
	@mkdir -p build/ramps
	signoff sim signoff/matlo.toml vinramp --corner tt,ss_cold,ss_hot,ff_hot --at ramp=1e-3 --out build/ramps 2>&1 \
	  | tee build/ramps.log

# transient check of the noise estimate with a seeded reference noise at tt, outside CI
.PHONY: refnoise
refnoise: all
	@mkdir -p build/refnoise
	signoff sim signoff/long/matlo_refnoise.toml refnoise --corner tt --out build/refnoise/transient \
	  > build/refnoise/transient.log 2>&1; status=$$?; cat build/refnoise/transient.log; exit $$status
	signoff sim signoff/matlo.toml noise --corner tt --at iload=1e-3 --out build/refnoise/estimate \
	  > build/refnoise/estimate.log 2>&1; status=$$?; cat build/refnoise/estimate.log; exit $$status

# datasheet plots at tt, redrawn into doc/img with the plotting extra installed
plots: all
	python3 -m pip install -q ".[plots]"
	python3 tools/plots.py

# sequencer through the stock OpenROAD flow, about a minute on two cores
FLOW_GDS := build/flow/results/ihp-sg13g2/matlo_seq/base/6_final.gds
.PHONY: flow flow-png
flow:
	flow/run.sh

$(FLOW_GDS):
	flow/run.sh

# redrawn by hand like the core's picture, since it is committed
flow-png: $(FLOW_GDS)
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd out=doc/img/matlo_seq_layout.png -rd size=600x600

# behavioural model: openvaf build, and its speed against the transistors outside CI
.PHONY: model model-speed
all: model
model: build/model/matlo_ldo.osdi

build/model/matlo_ldo.osdi: model/matlo_ldo.va
	@mkdir -p build/model
	openvaf $< -o $@

# transistors and model timed on the load-step record at typical, written to build/model/speed.txt
model-speed: all
	signoff sim signoff/matlo.toml model --corner tt --at speed=1 --out build/model/speed
	@cat build/model/speed.txt
