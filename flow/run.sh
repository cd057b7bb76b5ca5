#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

root=$PWD
work=$root/build/flow
if [ -n "${SIGNOFF_DIR:-}" ]; then
	work=$(realpath -m "$SIGNOFF_DIR")/flow
fi
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/phase_generator/base
reports=$work/reports/ihp-sg13g2/phase_generator/base
cores=${NUM_CORES:-2}

for tool in make openroad yosys; do
	command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -d "$platform" ] || { echo "no ihp-sg13g2 platform under FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }

# flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
	finish > "$work/flow.log" 2>&1; then
	tail -30 "$work/flow.log" >&2
	echo "flow failed, log in $work/flow.log" >&2
	exit 1
fi
echo "flow wall time $(( $(date +%s) - start )) s"

# route violations
drc=$reports/5_route_drc.rpt
for report in "$drc" "$results/6_final.odb"; do
	[ -f "$report" ] || { echo "missing $report" >&2; exit 1; }
done
drc_count=$(grep -c "^ *violation type" "$drc" || true)

# Each corner is timed alone, with the nominal extraction scaled by 11 % toward that corner's RC.
declare -A slack
for corner in slow fast; do
	case $corner in
		slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib rc=1.11 ;;
		fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib rc=0.89 ;;
	esac
	log=$work/timing_$corner.log
	if ! RESULTS="$results" CORNER="$corner" CORNER_LIB="$lib" RC_FACTOR=$rc \
		PHASE_SDC="$root/flow/constraint.sdc" RCX_RULES="$platform/IHP_rcx_patterns.rules" \
		openroad -no_init -no_splash -exit flow/judge.tcl > "$log" 2>&1; then
		tail -20 "$log" >&2
		echo "timing at $corner failed, log in $log" >&2
		exit 1
	fi
	line=$(grep -E "^corner $corner setup -?[0-9.]+ hold -?[0-9.]+ antennas [0-9]+$" "$log") || {
		echo "no slack line in $log" >&2
		exit 1
	}
	read -r _ _ _ setup _ hold _ antenna_count <<< "$line"
	slack[${corner}_setup]=$setup
	slack[${corner}_hold]=$hold
	echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
done

echo "route: $drc_count DRC and $antenna_count antenna violations"
awk -v a="${slack[slow_setup]}" -v b="${slack[fast_setup]}" 'BEGIN { printf "setup_slack_ns = %.4f\n", (a < b ? a : b) }'
awk -v a="${slack[slow_hold]}" -v b="${slack[fast_hold]}" 'BEGIN { printf "hold_slack_ns = %.4f\n", (a < b ? a : b) }'
echo "route_violations = $(( drc_count + antenna_count ))"
