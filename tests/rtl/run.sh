#!/usr/bin/env bash
# Runs the integral path's self-checking Icarus bench (tests/rtl/tb_luce_ipath.sv).
# The bench's log goes to stderr; stdout carries only the figures
#   failures = N          failed checks (a bench that can't build, crashes or ends early fails)
#   unknown_outputs = N   outputs left unknown after reset
# Exit status 0 only when both are 0. Build output goes to $RTL_BUILD (default build/rtl).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 2; }
done

src=("$root/rtl/luce_accum.sv" "$root/rtl/luce_dsm.sv" "$root/rtl/luce_ipath.sv"
     "$root/tests/cases/rtl/luce_ipath_prev.sv" "$root/tests/rtl/tb_luce_ipath.sv")

iverilog -g2012 -Wall -s tb_luce_ipath -o "$out/tb_luce_ipath.vvp" "${src[@]}" \
    >"$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log" >&2; echo "run.sh: build failed" >&2; exit 2; }
grep -v '^$' "$out/iverilog.log" >&2 || true

status=0
vvp -n "$out/tb_luce_ipath.vvp" >"$out/bench.log" 2>&1 || status=$?
cat "$out/bench.log" >&2

# The last "N passed, N failed" line is the verdict; without it the bench did not finish.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/bench.log" | tail -n 1 || true)
unknown=$(grep -E '^unknown outputs after reset: [0-9]+$' "$out/bench.log" | tail -n 1 | awk '{print $NF}' || true)
if [[ $status -ne 0 || -z $summary || -z $unknown ]]; then
    echo "run.sh: bench did not finish (exit $status)" >&2
    echo "failures = 1"
    echo "unknown_outputs = ${unknown:-1}"
    exit 1
fi
failed=$(awk '{print $3}' <<<"$summary")
echo "failures = $failed"
echo "unknown_outputs = $unknown"
[[ $failed -eq 0 && $unknown -eq 0 ]]
