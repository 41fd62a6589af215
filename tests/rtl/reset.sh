#!/usr/bin/env bash
# Reset test of luce_ctrl (tests/rtl/tb_luce_ctrl_reset.sv) under Icarus.
#   bash tests/rtl/reset.sh [DUT files ...]
# The DUT's files default to the RTL; give a netlist and its cell models to test those instead
# (extra iverilog flags in RESET_IVFLAGS). The bench's log goes to stderr; stdout carries only
#   unknown_outputs = N    output bits left x or z (a bench that can't build or run prints none)
# Exit status 0 only when N is 0. Build output goes to $RTL_BUILD (default build/rtl).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$out"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset.sh: $tool not found" >&2; exit 2; }
done

if [[ $# -gt 0 ]]; then
    dut=("$@")
else
    dut=("$root/rtl/luce_accum.sv" "$root/rtl/luce_dsm.sv" "$root/rtl/luce_ipath.sv"
         "$root/rtl/luce_fcount.sv" "$root/rtl/luce_lockdet.sv" "$root/rtl/luce_regs.sv" "$root/rtl/luce_refwd.sv"
         "$root/rtl/luce_seq.sv" "$root/rtl/luce_ctrl.sv")
fi
for f in "${dut[@]}"; do
    [[ -f $f ]] || { echo "reset.sh: no such file: $f" >&2; exit 2; }
done

echo "reset.sh: building with ${#dut[@]} DUT file(s)" >&2
# shellcheck disable=SC2086
iverilog -g2012 ${RESET_IVFLAGS:-} -s tb_luce_ctrl_reset -o "$out/tb_luce_ctrl_reset.vvp" \
    "${dut[@]}" "$root/tests/rtl/tb_luce_ctrl_reset.sv" >"$out/reset_iverilog.log" 2>&1 \
    || { cat "$out/reset_iverilog.log" >&2; echo "reset.sh: build failed" >&2; exit 2; }
grep -v '^$' "$out/reset_iverilog.log" >&2 || true

echo "reset.sh: running" >&2
status=0
vvp -n "$out/tb_luce_ctrl_reset.vvp" >"$out/reset_bench.log" 2>&1 || status=$?
cat "$out/reset_bench.log" >&2

# The bench's last figure is the verdict; without it (or with a crash) nothing is printed.
n=$(grep -E '^unknown outputs: [0-9]+$' "$out/reset_bench.log" | tail -n 1 | awk '{print $NF}' || true)
if [[ $status -ne 0 || -z $n ]]; then
    echo "reset.sh: bench did not finish (exit $status)" >&2
    exit 1
fi
echo "unknown_outputs = $n"
[[ $n -eq 0 ]]
