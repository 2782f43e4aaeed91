#!/usr/bin/env bash
# wake_seq through the stock OpenROAD flow: OpenROAD-flow-scripts in $FLOW_HOME, platform
# sky130hd, configured by flow/config.mk and flow/constraint.sdc, built in WORK (every
# run starts it empty). Then, from the routed design, prints:
#   flow_drc_violations   the detailed router's last count plus the items of the
#                         platform's KLayout deck on the final GDS (`make drc`); both
#                         parts are printed too (flow_route_drc, flow_klayout_drc)
#   flow_setup_slow_ns, flow_hold_slow_ns, flow_setup_fast_ns, flow_hold_fast_ns
#                         worst setup and hold slack, OpenSTA on the routed netlist and
#                         the flow's OpenRCX parasitics (its one, nominal RC corner),
#                         with that corner's Liberty alone and flow/constraint.sdc (its
#                         5 % derate, clocks propagated)
#   flow_cells            cells of the routed netlist (the physical-only fill and tap
#                         cells left out)
# A step that fails, a report or line that is not found, an unannotated loaded net, an
# unclean check_setup or a warning of OpenSTA ends the run non-zero with no figure.
# Left out: the flow's `make lvs`, which fails as installed (its deck can't read the
# cells' resistors: KLayout stops at conb_1's `rI12 VGND LO short` in the platform's
# CDL); the specification asks for the flow, not its LVS.
# Traps of the stock flow (sign-off's notes on closing): CORNERS = slow fast with a hold
# margin, in config.mk; the SDC names only ports and register pin sets. The tie cell
# (conb_1) beside some cells can break npc.2; the KLayout count would show it, and no
# padding is set while it shows none. No port budget here follows the clock tree, so
# the flow's own timing repair after CTS is kept. The KLayout deck is the platform's,
# on its own threads, for a few seconds.
# Usage: flow/run.sh [WORK]   (default build/flow; WORK must lie under build/)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/flow}
case "$work" in build/*) ;; *) echo "flow/run.sh: WORK must lie under build/" >&2; exit 2 ;; esac
cd "$root"
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "no FLOW_HOME with a Makefile" >&2; exit 2; }
base=sky130hd/wake_seq/base
res=$work/results/$base
logs=$work/logs/$base
reps=$work/reports/$base

# The flow writes a few files into its current folder: WORK.
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish drc > "$work/flow.log" 2>&1) \
    || { tail -40 "$work/flow.log" >&2; echo "the flow failed ($work/flow.log)" >&2; exit 2; }

fail() { echo "flow/run.sh: $*" >&2; exit 2; }
for f in "$res/6_final.v" "$res/6_final.spef" "$logs/5_2_route.log" "$reps/6_drc.lyrdb"; do
    [ -s "$f" ] || fail "the flow wrote no $f"
done

# The detailed router's count after its last iteration.
route_drc=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' \
    "$logs/5_2_route.log" | tail -1)
[ -n "$route_drc" ] || fail "no 'Number of violations' line in $logs/5_2_route.log"
# The KLayout report database: its <items> section, one <item> a violation.
klayout_drc=$(python3 - "$reps/6_drc.lyrdb" <<'EOF'
import sys, xml.etree.ElementTree as ET
root = ET.parse(sys.argv[1]).getroot()
items = root.find("items")
if root.tag != "report-database" or root.find("categories") is None or items is None:
    sys.exit(f"{sys.argv[1]}: not a KLayout report database with categories and items")
for item in items.findall("item"):
    print(f"{item.findtext('category')} in {item.findtext('cell')}", file=sys.stderr)
print(len(items.findall("item")))
EOF
) || fail "unreadable KLayout DRC report $reps/6_drc.lyrdb"

# OpenSTA at each Liberty corner, one corner a session.
cat > "$work/sta.tcl" <<'EOF'
foreach lib $::env(STA_LIBS) { read_liberty $lib }
read_verilog $::env(STA_RES)/6_final.v
link_design wake_seq
read_spef $::env(STA_RES)/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
# Every driver of a loaded net annotated by the SPEF.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
puts $ann
if {![regexp {Found (\d+) unannotated drivers\.(.*)Found (\d+) partially} $ann -> n names np]} {
    error "no parasitic annotation report"
}
if {$np != 0} { error "$np partially unannotated drivers" }
foreach name [split [string trim $names] "\n"] {
    set name [string trim $name]
    if {$name eq ""} continue
    foreach net [get_nets -quiet -of_objects [get_pins $name]] {
        # An output on no net at all reads as the null object.
        if {$net eq "NULL"} continue
        set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
        set loads [concat $loads [get_ports -quiet -of_objects $net -filter "direction == output"]]
        if {[llength $loads] > 0} { error "driver $name of a loaded net has no parasitics" }
    }
}
# Every register clocked, every input delayed, no unconstrained endpoint, no loop.
sta::redirect_string_begin
check_setup -verbose
set unc [sta::redirect_string_end]
if {[string trim $unc] ne ""} { puts $unc; error "check_setup is not clean" }
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -group_path_count 10 -format end
report_checks -path_delay min -group_path_count 10 -format end
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "cells = [llength [get_cells *]]"
EOF
# The Liberty files of each corner, as the flow read them (config.mk).
flowvar() {
    (cd "$work" && make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" "print-$1") | sed -n "s/^$1: //p"
}
declare -A slack
for corner in slow fast; do
    libfiles=$(flowvar "${corner^^}_LIB_FILES")
    [ -n "$libfiles" ] || fail "the flow has no ${corner^^}_LIB_FILES"
    log=$work/sta_$corner.log
    STA_LIBS=$libfiles STA_RES=$res STA_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$work/sta.tcl" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "OpenSTA failed at the $corner corner ($log)"; }
    ! grep -Eq '^(Error|Warning)' "$log" \
        || { grep -E '^(Error|Warning)' "$log" >&2; fail "OpenSTA complained at $corner ($log)"; }
    num='-\{0,1\}[0-9][0-9]*\.[0-9][0-9]*'
    s=$(sed -n "s/^worst slack max \($num\)$/\1/p" "$log")
    h=$(sed -n "s/^worst slack min \($num\)$/\1/p" "$log")
    c=$(sed -n 's/^cells = \([0-9][0-9]*\)$/\1/p' "$log")
    [ -n "$s" ] && [ -n "$h" ] && [ -n "$c" ] || fail "no slack or cell line in $log"
    slack[setup_$corner]=$s
    slack[hold_$corner]=$h
    cells=$c
done

echo "flow_route_drc = $route_drc"
echo "flow_klayout_drc = $klayout_drc"
echo "flow_drc_violations = $((route_drc + klayout_drc))"
echo "flow_setup_slow_ns = ${slack[setup_slow]}"
echo "flow_hold_slow_ns = ${slack[hold_slow]}"
echo "flow_setup_fast_ns = ${slack[setup_fast]}"
echo "flow_hold_fast_ns = ${slack[hold_fast]}"
echo "flow_cells = $cells"
