# ROUBIQ: netlists, one bench at one corner, sign-off, tests.
#   make netlist                 leaf netlists from cells/*.sch into build/netlist/
#   make sim BENCH=ac CORNER=tt  one bench at one corner while designing
#   make signoff                 the whole check: signoff run of roubiq_core.toml and roubiq.toml
#   make test                    pytest, then the sign-off run (its planted faults included)
#   make layout                  the core's layout (Magic) into build/layout/
#   make crossings               the crossing corners, once, outside CI
#   make sheets                  PNG pictures of the leaf sheets in SHEETS into docs/img/
SHELL := /bin/bash
CELLS   := zc_cfta zc_cfta_x1 zc_cfta_x2 zc_cfta_x3 cgm_bias out_stage pd_logic
BENCH   ?= ac
CORNER  ?= tt
PYTHON  ?= python3
XSCHEM  := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PRECIOUS: build/netlist/plain/%.spice
.PHONY: netlist cosim seq-tb sim signoff test pytest clean layout crossings sheets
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

# xschem writes the plain netlist (build/netlist/plain/, for LVS); wireload.py adds the
# estimated wire loads to the copy that the benches simulate (build/netlist/).
build/netlist/plain/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlist/plain $(HOME)/.xschem
	$(XSCHEM) -o build/netlist/plain -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }
	@! grep -En '(^| )net[0-9]+( |$$)' $@ || { echo "$*: a device pin is on no named net" >&2; rm -f $@; exit 1; }

build/netlist/%.spice: build/netlist/plain/%.spice wireload.py
	$(PYTHON) wireload.py $< $@

# The core's layout: layout/roubiq_core.tcl draws it with the kit's device procedures;
# signoff/roubiq_core.toml checks it (DRC, LVS against the plain netlists, extraction).
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/roubiq_core.gds
build/layout/roubiq_core.gds: layout/roubiq_core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/roubiq_core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -f $@ || { tail -20 build/layout.log; echo "Magic wrote no $@" >&2; exit 1; }

# Pictures of the leaf sheets, docs/img/sch_<cell>.png for each cell in SHEETS: xschem's
# own SVG export (xschem print svg, light colours, zoomed to the sheet's frame) into
# build/sheets/, then Debian's rsvg-convert (librsvg2-bin) to PNG on white; a tEXt chunk
# after the PNG header names the command. SHEET_PX_<cell> is the picture's size in
# pixels, in the frame's aspect ratio: 0.2 text 8 to 10 px high, each PNG under 400 kB.
SHEETS := pd_logic out_stage cgm_bias
SHEET_PX_pd_logic := 2700 1780
SHEET_PX_out_stage := 3900 1757
SHEET_PX_cgm_bias := 3520 1547
PNG_NOTE = import sys, struct, zlib; f = sys.argv[1]; p = open(f, 'rb').read(); \
  t = b'Comment\0made by make sheets from ' + sys.argv[2].encode() + b' (xschem print svg, rsvg-convert)'; \
  c = struct.pack('>I', len(t)) + b'tEXt' + t + struct.pack('>I', zlib.crc32(b'tEXt' + t)); \
  assert p[:8] == b'\x89PNG\r\n\x1a\n' and p[12:16] == b'IHDR'; open(f, 'wb').write(p[:33] + c + p[33:])
sheets: $(patsubst %,docs/img/sch_%.png,$(SHEETS))
docs/img/sch_%.png: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/sheets docs/img $(HOME)/.xschem
	@test -n "$(SHEET_PX_$*)" || { echo "no SHEET_PX_$* in the Makefile" >&2; exit 1; }
	@rm -f build/sheets/$*.svg
	xschem --rcfile xschemrc -q -x --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print svg build/sheets/$*.svg $(SHEET_PX_$*)' $<
	@test -s build/sheets/$*.svg || { echo "xschem wrote no build/sheets/$*.svg" >&2; exit 1; }
	rsvg-convert -b white build/sheets/$*.svg -o $@
	$(PYTHON) -c "$(PNG_NOTE)" $@ $<

# Crossings, run once outside CI and recorded in docs/design-notes.md.
crossings: netlist layout
	signoff run signoff/crossings.toml --only spec --out build/signoff/crossings

sim: netlist
	signoff sim signoff/roubiq.toml $(BENCH) --corner $(CORNER)

# Both configurations, the drawn core (kind analog) and the macro (kind models); the
# second runs even when the first fails, and either failing fails the target.
signoff: netlist layout
	@rc=0; signoff run signoff/roubiq_core.toml || rc=1; \
	signoff run signoff/roubiq.toml || rc=1; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

# pytest first; the sign-off run includes the sequencer's own bench (bench seq) and
# the planted faults ([[fault]] in signoff/roubiq.toml).
test: pytest signoff

clean:
	rm -rf build
