#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_tb.sh  runs a self-checking testbench in Icarus
# -----------------------------------------------------------------------------
set -euo pipefail

bench=${1:-seq}
mode=${2:-rtl}
root=$(cd "$(dirname "$0")/.." && pwd)
cells=${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$root/build/seq/rm_seq_gl.v

fail() {
  echo "run_tb: $*" >&2
  exit 1
}

# benches
case $bench in
  seq)   testbench=$root/tb/rm_seq_tb.sv;        extra=() ;;
  model) testbench=$root/tb/rousemon_model_tb.sv; extra=("$root/rtl/rousemon_model.sv") ;;
  *)     fail "unknown bench '$bench' (seq or model)" ;;
esac
out=$root/build/${bench}_tb

# one target, which sets checks, failures and unknowns
simulate() {
  local target=$1
  local -a sources
  local source

  # sources
  case $target in
    rtl)  sources=("$root/rtl/rm_seq.sv") ;;
    gate) sources=("$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v") ;;
  esac
  sources+=("${extra[@]}")
  for source in "${sources[@]}"; do
    [[ -r $source ]] || fail "missing $source"
  done
  # A netlist left from older RTL would pass or fail for the wrong design, so it is refused.
  if [[ $target == gate && ! $netlist -nt $root/rtl/rm_seq.sv ]]; then
    fail "$netlist is older than rtl/rm_seq.sv (make netlist)"
  fi

  # compile and run
  mkdir -p "$out"
  cd "$out"
  rm -f "$target.vvp" "$target.log"
  iverilog -g2012 -Wall -Wno-timescale -o "$target.vvp" "$testbench" "${sources[@]}" \
    > "$target-compile.log" 2>&1 || fail "compilation failed, see $out/$target-compile.log"
  vvp -n "$target.vvp" > "$target.log" 2>&1 || fail "simulation failed, see $out/$target.log"

  # results, which the bench prints once at its end
  checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$target.log")
  failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$target.log")
  unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' "$target.log")
  [[ $checks =~ ^[0-9]+$ && $failures =~ ^[0-9]+$ && $unknowns =~ ^[0-9]+$ ]] \
    || fail "no complete result in $out/$target.log"
  (( checks > 0 )) || fail "the $bench bench made no check on $target"
}

case $mode in
  rtl | gate)
    simulate "$mode"
    echo "checks = $checks"
    echo "failures = $failures"
    echo "unknowns = $unknowns"
    ;;
  both)
    simulate rtl
    rtl_checks=$checks
    rtl_failures=$failures
    rtl_unknowns=$unknowns
    simulate gate
    echo "rtl_failures = $rtl_failures"
    echo "rtl_unknowns = $rtl_unknowns"
    echo "gate_failures = $failures"
    echo "gate_unknowns = $unknowns"
    echo "checks = $(( rtl_checks + checks ))"
    echo "failures = $(( rtl_failures + failures ))"
    echo "unknowns = $(( rtl_unknowns + unknowns ))"
    ;;
  *)
    fail "unknown target '$mode' (rtl, gate or both)"
    ;;
esac
