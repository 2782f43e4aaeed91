#!/usr/bin/env bash
# Builds wake_seq's reset test with Icarus Verilog (every flop starts at x there) and
# runs its eleven power-up orders in one simulation. Prints each failed check and, last,
# "reset_failures = N", "reset_checks = N" and "reset_listed_misses = N" (the failed
# checks of the test's listed miss, which reset_failures leaves out; signoff/pending).
# Usage: rtl/run_reset_tb.sh [OUTDIR]   (default build/rtl_reset); exits non-zero if the
# test fails to build or finish, or prints no figures.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/rtl_reset}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/wake_seq_reset_tb.vvp" -s wake_seq_reset_tb \
    "$here/wake_seq.sv" "$here/wake_seq_reset_tb.sv" > "$out/build.log" 2>&1 \
    || { cat "$out/build.log" >&2; exit 2; }
vvp -n "$out/wake_seq_reset_tb.vvp" > "$out/run.log" 2>&1 \
    || { cat "$out/run.log" >&2; echo "the reset test did not finish" >&2; exit 2; }
f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
m=$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
[ -n "$f" ] && [ -n "$c" ] && [ -n "$m" ] \
    || { cat "$out/run.log" >&2; echo "no failures/checks/listed_misses line" >&2; exit 2; }
grep '^FAIL' "$out/run.log" || true
echo "reset_failures = $f"
echo "reset_checks = $c"
echo "reset_listed_misses = $m"
