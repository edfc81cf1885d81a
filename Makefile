export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := matlo_bias matlo_bbgen matlo_ota matlo_pass matlo_pgcomp matlo_vgood matlo_ls
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists schematics rtl test system crossings ramps clean
all: netlists rtl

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
BLOCK_BENCHES := bias bbgen ota pass pgtrip pgcomp vgood ls
crossings: all
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim signoff/matlo.toml $$bench --corner ff_hot --at vdd=1.5 --out build/crossings/$$bench.ff_hot_1v5; \
	  signoff sim signoff/matlo.toml $$bench --corner ff_hot --at temp=-20 --out build/crossings/$$bench.ff_cold_2v0; \
	  signoff sim signoff/matlo.toml $$bench --corner ss_cold --at vdd=2.0 --out build/crossings/$$bench.ss_cold_2v0; \
	done 2>&1 | tee build/crossings.log

# vin ramp of 1 ms with EN high at every corner, outside CI
ramps: all
	@mkdir -p build/ramps
	@for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/matlo.toml vinramp --corner $$corner --at ramp=1e-3 --out build/ramps/$$corner; \
	done 2>&1 | tee build/ramps.log
