#!/bin/bash
# logic.sh -- the logic bench of reset_ctrl: compiles rtl/reset_ctrl.sv and the
# bench in rtl/tb/ with Icarus (iverilog -g2012), runs it with vvp, and prints
# every miss, then the two figures:
#   failures         misses of the self-checking bench (RTL against the model,
#                    directed DR7 cases, seeded random runs, absolute properties)
#   unknown_outputs  unknown (X or Z) output samples of the reset test
# Works in $SIGNOFF_DIR when signoff runs it, else in build/logic under the
# project root (this file's ../..). Exits non-zero and prints no figure if the
# compile or the run fails, or if a figure line is missing or repeated.

set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd) || exit 1
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out" || exit 1

src=(rtl/reset_ctrl.sv
     rtl/tb/reset_ctrl_model.sv
     rtl/tb/reset_ctrl_check.sv
     rtl/tb/reset_ctrl_xcheck.sv
     rtl/tb/reset_ctrl_tb.sv)

fail() { echo "logic: $*" >&2; exit 1; }

command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null      || fail "vvp is not on PATH"

rm -f "$out/reset_ctrl_tb.vvp" "$out/logic.log"
( cd "$root" && iverilog -g2012 -Wall -s reset_ctrl_tb -o "$out/reset_ctrl_tb.vvp" "${src[@]}" ) \
    > "$out/compile.log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -s "$out/reset_ctrl_tb.vvp" ]; then
    cat "$out/compile.log" >&2
    fail "iverilog failed (exit $rc)"
fi

vvp -n "$out/reset_ctrl_tb.vvp" > "$out/logic.log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then
    grep -v -E '^(failures|unknown_outputs) = ' "$out/logic.log" >&2
    fail "vvp failed (exit $rc)"
fi

for fig in failures unknown_outputs; do
    n=$(grep -c -E "^$fig = [0-9]+\$" "$out/logic.log")
    [ "$n" -eq 1 ] || { grep -v -E '^(failures|unknown_outputs) = ' "$out/logic.log" >&2
                        fail "the run printed $n lines '$fig = N' (one expected)"; }
done

# every miss and note, then the figures, last
grep -v -E '^(failures|unknown_outputs) = ' "$out/logic.log"
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$out/logic.log"
