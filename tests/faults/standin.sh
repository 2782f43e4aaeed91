#!/usr/bin/env bash
# Stand-in for signoff's faults check on one planted fault (pending rows
# roubiq:faults:no_startup and roubiq:faults:pd_held_inside, reason 'tool:'): signoff
# counts a fault only when a row goes from pass to fail, and the specification makes
# both faults end their row with no figure (an error). This script applies the patch to
# a copy of the project in build/standin/FAULT, rebuilds the netlists, runs the one
# bench at tt, and passes only if the bench printed no FIGURE and its log says SAYS.
# That the same bench prints the figure and meets its row on the clean project is
# shown by the sign-off run itself.
#   usage: tests/faults/standin.sh FAULT BENCH FIGURE SAYS
set -euo pipefail
[ $# -eq 4 ] || { echo "usage: $0 FAULT BENCH FIGURE SAYS" >&2; exit 2; }
fault=$1 bench=$2 figure=$3 says=$4
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$root/build/standin/$fault
rm -rf "$copy" && mkdir -p "$copy"
tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$copy" -xf -
cd "$copy"
patch -p1 --quiet < "tests/faults/$fault.patch"
make --no-print-directory netlist > build.log 2>&1 || { cat build.log; echo "standin $fault: the build failed" >&2; exit 1; }
set +e
signoff sim signoff/roubiq.toml "$bench" --corner tt --samples 0 > sim.log 2>&1
rc=$?
set -e
logs=$(cat sim.log; find build/signoff -name '*.log' -path "*$bench*" -exec cat {} + 2>/dev/null)
if grep -Eq "^$bench tt:.*\\b$figure=" sim.log; then
    echo "standin $fault: MISSED, the bench still printed $figure (exit $rc); see $copy/sim.log"
    exit 1
fi
if ! grep -qF "$says" <<<"$logs"; then
    echo "standin $fault: UNDECIDED, no $figure but no '$says' either (exit $rc); see $copy/sim.log"
    exit 1
fi
echo "standin $fault: caught, $bench at tt printed no $figure and said '$says' (exit $rc)"
