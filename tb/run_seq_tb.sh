#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_seq_tb.sh  runs the sequencer testbench in Icarus
# -----------------------------------------------------------------------------
# Usage: tb/run_seq_tb.sh [rtl|gate]. Prints failures and unknowns, and exits
# non-zero when the bench can't be compiled or doesn't run to its end.
set -euo pipefail

target=${1:-rtl}
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/seq_tb
cells=${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "run_seq_tb: $*" >&2
  exit 1
}

# sources
case $target in
  rtl)  sources=("$root/rtl/rm_seq.sv") ;;
  gate) sources=("$root/build/seq/rm_seq_gl.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v") ;;
  *)    fail "unknown target '$target' (rtl or gate)" ;;
esac
for source in "${sources[@]}"; do
  [[ -r $source ]] || fail "missing $source"
done

# compile and run
mkdir -p "$out"
cd "$out"
rm -f "$target.vvp" "$target.log"
iverilog -g2012 -Wall -Wno-timescale -o "$target.vvp" "$root/tb/rm_seq_tb.sv" "${sources[@]}" \
  > "$target-compile.log" 2>&1 || fail "compilation failed, see $out/$target-compile.log"
vvp -n "$target.vvp" > "$target.log" 2>&1 || fail "simulation failed, see $out/$target.log"

# results, which the bench prints once at its end
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$target.log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$target.log")
unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' "$target.log")
[[ $checks =~ ^[0-9]+$ && $failures =~ ^[0-9]+$ && $unknowns =~ ^[0-9]+$ ]] \
  || fail "no complete result in $out/$target.log"
(( checks > 0 )) || fail "the bench made no check"

echo "failures = $failures"
echo "unknowns = $unknowns"
