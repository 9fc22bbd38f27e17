PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := esd_diodes esd_tanks rail_clamp lna_core bias_mirror enable_ctl
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test typical signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on most faults, so each netlist is checked for its own .subckt line
build/netlist/%.spice: design/%.sch design/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

BENCHES := rf esd zap power function stability

# one run of each bench at the typical corner, figures in build/signoff/lerret.sim.*/
typical: netlists
	for bench in $(BENCHES); do signoff sim signoff/lerret.toml $$bench --corner tt || exit 1; done

signoff: netlists
	signoff run signoff/lerret.toml

clean:
	rm -rf build
