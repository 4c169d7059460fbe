#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh -- lomar_seq through the flow, then routed timing
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Work folder
# ------------------------------------------------------------------------------

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# KLayout, Yosys and Qt keep state under HOME and /tmp unless pointed here
export KLAYOUT_HOME=$work/tool/klayout
export XDG_CONFIG_HOME=$work/tool/config
export XDG_CACHE_HOME=$work/tool/cache
export XDG_DATA_HOME=$work/tool/data
export XDG_STATE_HOME=$work/tool/state
export XDG_RUNTIME_DIR=$work/tool/runtime
mkdir -p "$KLAYOUT_HOME" "$XDG_CONFIG_HOME" "$XDG_CACHE_HOME" "$XDG_DATA_HOME" \
  "$XDG_STATE_HOME" "$XDG_RUNTIME_DIR"

# yosys-abc hangs when TERM is unset and TMPDIR is long, as in CI, so its
# temporary files go to a short folder that is removed at exit.
TMPDIR=$(mktemp -d /tmp/lomar.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT
chmod 700 "$XDG_RUNTIME_DIR"

# ------------------------------------------------------------------------------
# Flow, synthesis to final
# ------------------------------------------------------------------------------

cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the flow failed; see $work/flow.log"
fi

results=$work/results/sky130hd/lomar_seq/base
reports=$work/reports/sky130hd/lomar_seq/base
logs=$work/logs/sky130hd/lomar_seq/base
[[ -s $results/6_final.odb ]] || fail "no 6_final.odb"

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
# The report of the last detailed route opens each violation with a line
# 'violation type:' and is empty when there is none. The stage's metric must
# give the same count.

drc=$reports/5_route_drc.rpt
metrics=$logs/5_2_route.json
[[ -f $drc ]] || fail "no $drc"
[[ -f $metrics ]] || fail "no $metrics"
violations=$(grep -c '^violation type:' "$drc" || true)
counted=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$metrics")
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable $drc"
[[ $counted =~ ^[0-9]+$ ]] || fail "no single violation count in $metrics"
[[ $violations == "$counted" ]] || fail "$drc lists $violations violations, the route metric $counted"

# ------------------------------------------------------------------------------
# Timing at each corner, parasitics extracted from the routing
# ------------------------------------------------------------------------------

rules=$PDK_ROOT/sky130A/libs.tech/openlane
views=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" print-SLOW_LIB_FILES print-FAST_LIB_FILES)

declare -A figures
for corner in slow fast; do
  case $corner in
    slow) rc=max ;;
    fast) rc=min ;;
  esac
  lib=$(awk -v name="${corner^^}_LIB_FILES:" '$1 == name && NF == 2 { print $2 }' <<< "$views")
  [[ -f $lib ]] || fail "no single Liberty file for the $corner corner in flow/config.mk"
  out=$work/sta_$corner
  mkdir -p "$out"
  if ! LOMAR_ODB=$results/6_final.odb LOMAR_LIBERTY=$lib \
    LOMAR_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
    LOMAR_SDC=$root/flow/lomar_seq.sdc LOMAR_OUT=$out \
    openroad -exit -no_init -no_splash -threads 2 "$root/flow/sta.tcl" > "$out/sta.log" 2>&1; then
    tail -n 20 "$out/sta.log" >&2
    fail "timing at $corner failed; see $out/sta.log"
  fi
  for check in setup hold; do
    value=$(awk -v name="${check}_ns" '$1 == name && $2 == "=" { print $3 }' "$out/sta.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no ${check} slack at $corner in $out/sta.log"
    figures[${check}_$corner]=$value
  done
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

echo "route_violations = $violations"
echo "setup_slow_ns = ${figures[setup_slow]}"
echo "hold_slow_ns = ${figures[hold_slow]}"
echo "setup_fast_ns = ${figures[setup_fast]}"
echo "hold_fast_ns = ${figures[hold_fast]}"
