#!/usr/bin/env bash
# ==============================================================================================
# seqbench.sh  sequencer benches in Icarus
# ==============================================================================================
# Sequencer benches in Icarus: the self-checking bench against the reference model and the
# reset bench. Builds into build/seq/ and prints "failures = N" (both benches) and
# "reset_unknowns = N"; exits non-zero if a tool fails or a count is missing.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/seq
mkdir -p "$out"
rtl=$root/rtl/rbs_seq.sv
tb=$root/tests/seq

iverilog -g2012 -o "$out/tb_rbs_seq.vvp" -s tb_rbs_seq \
  "$rtl" "$tb/rbs_seq_ref.sv" "$tb/tb_rbs_seq.sv"
iverilog -g2012 -o "$out/tb_rbs_seq_reset.vvp" -s tb_rbs_seq_reset \
  "$rtl" "$tb/tb_rbs_seq_reset.sv"
vvp -n "$out/tb_rbs_seq.vvp" > "$out/tb_rbs_seq.log"
vvp -n "$out/tb_rbs_seq_reset.vvp" > "$out/tb_rbs_seq_reset.log"

# the last "NAME = N" line of a log, or a failure
count() {
  local n
  n=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
  [[ -n $n ]] || { echo "seqbench: no '$1' in $2" >&2; exit 1; }
  echo "$n"
}
fails=$(count failures "$out/tb_rbs_seq.log")
reset_fails=$(count reset_failures "$out/tb_rbs_seq_reset.log")
unknowns=$(count reset_unknowns "$out/tb_rbs_seq_reset.log")
echo "failures = $((fails + reset_fails))"
echo "reset_unknowns = $unknowns"
