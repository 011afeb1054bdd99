# ============================================================================
# Makefile  Botquil channel: schematics, netlists, logic, tests, sign-off
# ============================================================================

PYTHON   ?= python3
XSCHEM   ?= xschem
LEAVES   := $(patsubst leaf/%.spice,%,$(wildcard leaf/*.spice))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS  := $(wildcard signoff/botquil*.toml)

.PHONY: all schematics netlist test signoff typical open-loop low-rs crossings clean

all: netlist cosim gds

include rtl/Makefile.cosim
include layout/Makefile.layout

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------
# The schematics are placed from the hand-written leaves, then netlisted by
# xschem, so the simulated netlist is the schematic's own.
schematics: $(LEAVES:%=xschem/%.sch)

xschem/%.sch: leaf/%.spice tools/sch_place.py
	$(PYTHON) tools/sch_place.py $< xschem/

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist build/home
	@rm -f $@
	@# xschem needs a home folder for its own settings, so an unset one gets build/home
	-HOME=$${HOME:-$(CURDIR)/build/home} $(XSCHEM) --rcfile xschem/xschemrc -q -x --tcl "set top_is_subckt 1" -n -s -o build/netlist $<
	@# xschem's exit code counts notes as well, so the netlist itself is checked
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }
	@test "$$(grep -c '^X' $@)" = "$$(grep -c '^C {sg13g2_pr/' $<)" || { echo "$*: netlist and schematic differ in device count"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# The channel at typical, skew +1, closed loop and open loop
typical: all
	signoff sim signoff/botquil.toml loop --corner typical --at skew=1

open-loop: all
	signoff sim signoff/botquil.toml open_loop --corner typical --at skew=1

# The smallest electrode series resistance at fast, skew +1: residual, largest
# terminal voltage and largest device voltage
low-rs: all
	signoff sim signoff/botquil.toml loop_low_rs --corner fast --at skew=1 --out build/signoff/low_rs

# The block benches at the specification's crossings
crossings: all
	signoff run signoff/botquil_crossings.toml

clean:
	rm -rf build
