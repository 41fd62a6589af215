#!/usr/bin/env bash
# Luce's unit tests: the measurement library, the tables tool, the logic's Icarus benches, the loop
# model's tests and the bench libraries' python tests (tests/py).
# Each group runs whole; a group that can't build or run counts as failed, never as skipped.
# Closes with one line of counts: "N passed, N failed".
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0; failed=0; missed=()

ctest_group() {  # name, build folder
    local out
    if out=$(ctest --test-dir "$2" --output-on-failure 2>&1); then :; fi
    echo "$out" | tail -n 30 >&2
    local line tot bad
    line=$(grep -E 'tests passed, [0-9]+ tests failed out of [0-9]+' <<<"$out" | tail -n 1)
    if [[ -z $line ]]; then
        echo "tests: $1 did not run" >&2; failed=$((failed + 1)); missed+=("$1"); return
    fi
    tot=$(sed -E 's/.*out of ([0-9]+).*/\1/' <<<"$line")
    bad=$(sed -E 's/.*tests passed, ([0-9]+) tests failed.*/\1/' <<<"$line")
    [[ $tot -gt 0 ]] || { echo "tests: $1 ran no test" >&2; failed=$((failed + 1)); missed+=("$1"); return; }
    passed=$((passed + tot - bad)); failed=$((failed + bad))
    [[ $bad -eq 0 ]] || missed+=("$1")
}

ctest_group meas build/meas
ctest_group lut build/lut-tool
ctest_group model build/model

# the logic's self-checking Icarus benches: each bench's own "N passed, N failed" line is read
icarus_group() {  # name, runner
    local out rc line p f
    out=$(RTL_BUILD=build/rtl bash "$2" 2>&1); rc=$?
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' <<<"$out" | tail -n 1)
    if [[ -z $line ]]; then
        echo "$out" | tail -n 20 >&2; echo "tests: $1 bench did not finish" >&2
        failed=$((failed + 1)); missed+=("$1"); return
    fi
    p=$(awk '{print $1}' <<<"$line"); f=$(awk '{print $3}' <<<"$line")
    passed=$((passed + p)); failed=$((failed + f))
    [[ $rc -eq 0 && $f -eq 0 ]] || { missed+=("$1"); [[ $f -gt 0 ]] || failed=$((failed + 1)); }
}

icarus_group ipath tests/rtl/run.sh
icarus_group ctrl tests/rtl/ctrl.sh

# the bench scripts' and tools' own self-tests (signals with known answers, bad input)
for t in benches/ring.py benches/dacmm.py benches/model.py benches/loop.py benches/agree.py benches/bandstep.py tools/wire2.py benches/doe.py; do
    if out=$(python3 "$t" --selftest 2>&1); then passed=$((passed + 1))
    else echo "$out" | tail -n 20 >&2; failed=$((failed + 1)); missed+=("$t --selftest"); fi
done

# the bench libraries' python tests (plain unittest): each file's "Ran N tests" and its failures,
# errors and skips (a skip counts as failed); a file that doesn't finish, or no file, fails
pyfiles=(tests/py/*.py)
[[ -e ${pyfiles[0]} ]] || { echo "tests: no python tests in tests/py" >&2; failed=$((failed + 1)); missed+=("tests/py"); pyfiles=(); }
for t in "${pyfiles[@]}"; do
    out=$(python3 "$t" 2>&1); rc=$?
    ran=$(grep -E '^Ran [0-9]+ tests? in ' <<<"$out" | tail -n 1 | awk '{print $2}')
    if [[ -z $ran || $ran -eq 0 ]]; then
        echo "$out" | tail -n 20 >&2; echo "tests: $t did not run" >&2
        failed=$((failed + 1)); missed+=("$t"); continue
    fi
    bad=0
    for k in failures errors skipped 'expected failures' 'unexpected successes'; do
        n=$(grep -oE "[(,] ?$k=[0-9]+" <<<"$(tail -n 1 <<<"$out")" | tail -n 1 | cut -d= -f2)
        bad=$((bad + ${n:-0}))
    done
    [[ $rc -eq 0 || $bad -gt 0 ]] || bad=1  # a non-zero exit with no count still fails
    [[ $bad -le $ran ]] || bad=$ran
    passed=$((passed + ran - bad)); failed=$((failed + bad))
    [[ $bad -eq 0 ]] || { echo "$out" | tail -n 30 >&2; missed+=("$t"); }
done

[[ ${#missed[@]} -eq 0 ]] || echo "tests: failing groups: ${missed[*]}" >&2
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
