#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh -- Icarus run of the lomar_seq self-checking bench
# ------------------------------------------------------------------------------
set -euo pipefail

out=${1:-${SIGNOFF_DIR:-}}
if [[ -z $out ]]; then
    echo "run.sh: give a run folder, or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$out"

# compile
if ! iverilog -g2012 -Wall -s tb_lomar_seq -o "$out/tb_lomar_seq.vvp" \
        bench/logic/tb_lomar_seq.sv rtl/lomar_seq.sv > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "run.sh: compilation failed" >&2
    exit 1
fi

# simulate, bounded in case the bench never reaches its summary
status=0
timeout 300 vvp -n "$out/tb_lomar_seq.vvp" > "$out/sim.log" 2>&1 || status=$?
if (( status != 0 )) || ! grep -qx 'bench finished' "$out/sim.log"; then
    tail -20 "$out/sim.log" >&2
    echo "run.sh: simulation did not finish (exit $status)" >&2
    exit 1
fi

# figures
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/sim.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/sim.log")
if [[ ! $failures =~ ^[0-9]+$ || ! $unknown =~ ^[0-9]+$ ]]; then
    echo "run.sh: a summary line is missing or repeated in $out/sim.log" >&2
    exit 1
fi

grep '^mismatch' "$out/sim.log" >&2 || true
grep -E '^(directed cases|random run|random coverage|reset test):' "$out/sim.log" >&2 || true
sed -n 's/^checks = \([0-9][0-9]*\)$/total checks: \1/p' "$out/sim.log" >&2
echo "failures = $failures"
echo "unknown_outputs = $unknown"
