# ROUBIQ: netlists, one bench at one corner, sign-off, tests.
#   make netlist                 leaf netlists from cells/*.sch into build/netlist/
#   make sim BENCH=ac CORNER=tt  one bench at one corner while designing
#   make signoff                 the whole check: signoff run of roubiq_core.toml and roubiq.toml
#   make test                    pytest, then the sign-off run (its planted faults included)
#   make layout                  the core's layout (Magic) into build/layout/
#   make flow                    wake_seq through the OpenROAD flow into build/flow/
#   make model                   the Verilog-A model (OpenVAF) into build/model/
#   make records                 the model's long records (THD sweep, spectrum) into build/records/
#   make crossings               the crossing corners, once, outside CI
#   make datasheet RUN_NAME="..." the datasheet's plots and table from a sign-off run
#                                (RUN, default build/signoff/roubiq) into docs/
#   make sheets                  PNG pictures of the seven leaf sheets into docs/img/ (committed)
SHELL := /bin/bash
CELLS   := zc_cfta zc_cfta_x1 zc_cfta_x2 zc_cfta_x3 cgm_bias out_stage pd_logic
BENCH   ?= ac
CORNER  ?= tt
PYTHON  ?= python3
XSCHEM  := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PRECIOUS: build/netlist/plain/%.spice
.PHONY: netlist cosim seq-tb reset-tb flow sim signoff test pytest clean layout crossings model records \
  datasheet sheets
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

# The sequencer's reset test under Icarus (flops at x) over its power-up orders.
reset-tb:
	rtl/run_reset_tb.sh build/rtl_reset

# The sequencer through OpenROAD-flow-scripts ($$FLOW_HOME, sky130hd) and OpenSTA at its
# two Liberty corners; the sign-off run has it as the bench flow.
flow:
	flow/run.sh build/flow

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

# The Verilog-A model of the LP path, compiled by OpenVAF; signoff/roubiq.toml loads it
# into every ngspice run through [spice] osdi, so sim and signoff build it first.
model: build/model/roubiq.osdi
build/model/roubiq.osdi: model/roubiq.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -f $@ || { cat build/model/openvaf.log; echo "OpenVAF wrote no $@" >&2; exit 1; }

# Records too long for CI, made with the model at tt (model/roubiq_params.csv).
records: model
	$(PYTHON) model/records.py

# Pictures of the leaf sheets, docs/img/sch_<cell>.png, by `make sheets`: the wide
# zc_cfta sheets (SHEETS_ZC) and the other three (SHEETS_BLOCKS) by two recipes below.
# SHEETS_BLOCKS: xschem's
# own SVG export (xschem print svg, light colours, zoomed to the sheet's frame) into
# build/sheets/, then Debian's rsvg-convert (librsvg2-bin) to PNG on white; a tEXt chunk
# after the PNG header names the command. SHEET_PX_<cell> is the picture's size in
# pixels, in the frame's aspect ratio: 0.2 text 8 to 10 px high, each PNG under 400 kB.
SHEETS_BLOCKS := pd_logic out_stage cgm_bias
SHEETS_ZC := zc_cfta zc_cfta_x1 zc_cfta_x2 zc_cfta_x3
SHEET_PX_pd_logic := 2700 1780
SHEET_PX_out_stage := 3900 1757
SHEET_PX_cgm_bias := 3520 1547
PNG_NOTE = import sys, struct, zlib; f = sys.argv[1]; p = open(f, 'rb').read(); \
  t = b'Comment\0made by make sheets from ' + sys.argv[2].encode() + b' (xschem print svg, rsvg-convert)'; \
  c = struct.pack('>I', len(t)) + b'tEXt' + t + struct.pack('>I', zlib.crc32(b'tEXt' + t)); \
  assert p[:8] == b'\x89PNG\r\n\x1a\n' and p[12:16] == b'IHDR'; open(f, 'wb').write(p[:33] + c + p[33:])
sheets: $(patsubst %,docs/img/sch_%.png,$(SHEETS_BLOCKS) $(SHEETS_ZC))
$(patsubst %,docs/img/sch_%.png,$(SHEETS_BLOCKS)): docs/img/sch_%.png: cells/%.sch cells/%.sym xschemrc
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

# SHEETS_ZC, the four zc_cfta sheets: xschem's own SVG export of the sheet (light
# colours, zoomed to fit 9000 x 2750), rendered by
# rsvg-convert (Debian's librsvg2-bin) and cut to 16 colours by ImageMagick's magick, which
# writes as the picture's first line the command that made it. Each must stay under 400 kB.
XSCHEM_SVG := xschem --rcfile xschemrc -x --tcl 'set undo_type memory; set dark_colorscheme 0; set change_lw 0'
$(patsubst %,docs/img/sch_%.png,$(SHEETS_ZC)): docs/img/sch_%.png: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/sheets docs/img $(HOME)/.xschem
	@rm -f build/sheets/$*.svg
	$(XSCHEM_SVG) --command 'xschem line_width 1.5; xschem zoom_full; xschem print svg $(CURDIR)/build/sheets/$*.svg 9000 2750; exit' \
	  $< > build/sheets/$*.log 2>&1
	@test -s build/sheets/$*.svg || { cat build/sheets/$*.log; echo "xschem wrote no build/sheets/$*.svg" >&2; exit 1; }
	rsvg-convert -b white build/sheets/$*.svg | magick - +dither -colors 16 -background white \
	  -gravity northwest -splice 0x36 -font DejaVu-Sans -pointsize 22 \
	  -annotate +20+6 '$@: made by make sheets (xschem SVG export of $<, rsvg-convert, magick)' \
	  -define png:exclude-chunks=date,time PNG8:$@
	@test $$(stat -c %s $@) -lt 400000 || { echo "$@ is 400 kB or more" >&2; rm -f $@; exit 1; }

sim: netlist model
	signoff sim signoff/roubiq.toml $(BENCH) --corner $(CORNER)

# Both configurations, the drawn core (kind analog) and the macro (kind models); the
# second runs even when the first fails, and either failing fails the target.
signoff: netlist layout model
	@rc=0; signoff run signoff/roubiq_core.toml || rc=1; \
	signoff run signoff/roubiq.toml || rc=1; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

# pytest first; the sign-off run includes the sequencer's own bench, its reset test and
# its flow (benches seq, reset, flow) and the planted faults ([[fault]] in
# signoff/roubiq.toml).
test: pytest signoff

# The datasheet's plots (docs/img/) and results table (in docs/datasheet.md) from the
# outputs of one sign-off run of signoff/roubiq.toml (RUN) and the model's records; the
# core's picture from the GDS. RUN_NAME names that run in every caption.
RUN ?= build/signoff/roubiq
datasheet: records layout
	@test -n "$(RUN_NAME)" || { echo 'make datasheet needs RUN_NAME="the run it is made from"' >&2; exit 1; }
	$${PYTHON_EXE:?PYTHON_EXE must name the Python with the klayout module} docs/layout_png.py
	$(PYTHON) docs/datasheet.py $(RUN) build/records "$(RUN_NAME)"

clean:
	rm -rf build
