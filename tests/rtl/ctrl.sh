#!/usr/bin/env bash
# Runs the control logic's self-checking Icarus bench (tests/rtl/tb_luce_ctrl.sv).
# The bench's log goes to stderr; stdout carries only
#   failures = N    failed checks (a bench that can't build, crashes or ends early fails)
# Exit status 0 only when N is 0. Build output goes to $RTL_BUILD (default build/rtl).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "ctrl.sh: $tool not found" >&2; exit 2; }
done

src=("$root/rtl/luce_accum.sv" "$root/rtl/luce_dsm.sv" "$root/rtl/luce_ipath.sv"
     "$root/rtl/luce_fcount.sv" "$root/rtl/luce_lockdet.sv" "$root/rtl/luce_regs.sv" "$root/rtl/luce_refwd.sv"
     "$root/rtl/luce_seq.sv" "$root/rtl/luce_ctrl.sv" "$root/tests/rtl/tb_luce_ctrl.sv")

echo "ctrl.sh: building" >&2
iverilog -g2012 -Wall -s tb_luce_ctrl -o "$out/tb_luce_ctrl.vvp" "${src[@]}" \
    >"$out/ctrl_iverilog.log" 2>&1 || { cat "$out/ctrl_iverilog.log" >&2; echo "ctrl.sh: build failed" >&2; exit 2; }
grep -v '^$' "$out/ctrl_iverilog.log" >&2 || true

echo "ctrl.sh: running" >&2
status=0
vvp -n "$out/tb_luce_ctrl.vvp" >"$out/ctrl_bench.log" 2>&1 || status=$?
cat "$out/ctrl_bench.log" >&2

# The last "N passed, N failed" line is the verdict; without it the bench did not finish.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/ctrl_bench.log" | tail -n 1 || true)
if [[ $status -ne 0 || -z $summary ]]; then
    echo "ctrl.sh: bench did not finish (exit $status)" >&2
    echo "failures = 1"
    exit 1
fi
failed=$(awk '{print $3}' <<<"$summary")
echo "failures = $failed"
[[ $failed -eq 0 ]]
