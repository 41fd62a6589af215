#!/usr/bin/env bash
# Writes the Icarus code sequence of luce_ipath after a load (tests/rtl/tb_luce_ipath_replay.sv)
# that the model's test model.ipath_replays_icarus_from_the_load replays:
#   bash tests/rtl/replay.sh OUT
# OUT is removed first, so a run that fails leaves no file for the replay to read. Exit status 0
# only when the bench finished and wrote OUT.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
[[ $# -eq 1 ]] || { echo "usage: replay.sh OUT" >&2; exit 2; }
out=$1
rm -f "$out"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "replay.sh: $tool not found" >&2; exit 2; }
done

vvp_file="$out.vvp"
iverilog -g2012 -Wall -s tb_luce_ipath_replay -o "$vvp_file" "$root/rtl/luce_accum.sv" \
    "$root/rtl/luce_dsm.sv" "$root/rtl/luce_ipath.sv" "$root/tests/rtl/tb_luce_ipath_replay.sv"
log=$(vvp -n "$vvp_file" "+out=$out")
echo "$log"
grep -qE '^1 passed, 0 failed$' <<<"$log" || { echo "replay.sh: bench did not finish" >&2; rm -f "$out"; exit 1; }
[[ -s $out ]] || { echo "replay.sh: $out not written" >&2; exit 1; }
