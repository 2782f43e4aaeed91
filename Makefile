# ROUBIQ: netlists, one bench at one corner, sign-off, tests.
#   make netlist                 leaf netlists from cells/*.sch into build/netlist/
#   make sim BENCH=ac CORNER=tt  one bench at one corner while designing
#   make signoff                 the whole check: signoff run signoff/roubiq.toml
#   make test                    pytest, the fault stand-ins, then the sign-off run
SHELL := /bin/bash
CELLS   := zc_cfta cgm_bias out_stage pd_logic
BENCH   ?= ac
CORNER  ?= tt
PYTHON  ?= python3
XSCHEM  := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: netlist cosim seq-tb sim signoff test pytest faults clean
netlist: $(NETLISTS) cosim

# The sequencer for d_cosim: Verilator through ngspice's vlnggen (it names the library
# after the first .v file).
cosim: build/cosim/wake_seq_cosim.so
build/cosim/wake_seq_cosim.so: rtl/wake_seq_cosim.v rtl/wake_seq.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/wake_seq_cosim.v rtl/wake_seq.sv build/cosim/
	cd build/cosim && ngspice vlnggen wake_seq_cosim.v wake_seq.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen made no $@" >&2; exit 1; }

# The sequencer's own bench from random power-up states.
seq-tb:
	rtl/run_tb.sh build/rtl_tb

build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }
	@! grep -En '(^| )net[0-9]+( |$$)' $@ || { echo "$*: a device pin is on no named net" >&2; rm -f $@; exit 1; }

sim: netlist
	signoff sim signoff/roubiq.toml $(BENCH) --corner $(CORNER)

signoff: netlist
	signoff run signoff/roubiq.toml

pytest:
	$(PYTHON) -m pytest -q tests

# The two planted faults that signoff cannot count (signoff/pending, 'tool:'), each
# applied to a copy and run at tt by tests/faults/standin.sh.
faults: netlist
	tests/faults/standin.sh no_startup bias start_us "no figure"
	tests/faults/standin.sh pd_held_inside wake settle_us "the macro is off"

# pytest first; the sign-off run includes the sequencer's own bench (bench seq).
test: pytest faults signoff

clean:
	rm -rf build
