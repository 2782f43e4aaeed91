#!/usr/bin/env bash
# Builds wake_seq's own bench with Verilator and runs it from random power-up states,
# one run per seed. Prints each run's failures and, last, their sum as
# "seq_failures = N" and the number of checks as "seq_checks = N".
# Usage: rtl/run_tb.sh [OUTDIR]   (default build/rtl_tb); exits non-zero if a run fails
# to build or finish.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/rtl_tb}
mkdir -p "$out"
out=$(cd "$out" && pwd)
verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
    --x-initial unique --x-assign unique --top-module wake_seq_tb \
    --Mdir "$out/obj" -o wake_seq_tb "$here/wake_seq.sv" "$here/wake_seq_tb.sv" \
    > "$out/build.log" 2>&1 || { cat "$out/build.log" >&2; exit 2; }
total=0; checks=0
for seed in 1 2 3 4 5 6 7 8; do
    log="$out/seed$seed.log"
    "$out/obj/wake_seq_tb" +verilator+rand+reset+2 +verilator+seed+$seed > "$log" 2>&1 \
        || { cat "$log" >&2; echo "run with seed $seed did not finish" >&2; exit 2; }
    f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
    [ -n "$f" ] && [ -n "$c" ] || { echo "seed $seed: no failures/checks line" >&2; exit 2; }
    grep '^FAIL' "$log" | sed "s/^/seed $seed: /" || true
    total=$((total + f)); checks=$((checks + c))
done
echo "seq_failures = $total"
echo "seq_checks = $checks"
