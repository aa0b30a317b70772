#!/usr/bin/env bash
# adc_ctrl through the stock OpenROAD flow at the slow and fast corners
set -euo pipefail

root=$PWD
work=$(realpath "${SIGNOFF_DIR:?}")/orfs
mkdir -p "$work"

# The flow runs from its work folder because some steps leave files in the
# current one.
cd "$work"
if ! make -f "${FLOW_HOME:?}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# Figures from the flow's own metrics
logs=logs/ihp-sg13g2/adc_ctrl/base
metric() {
  jq -e --arg key "$2" '.[$key] | numbers' "$logs/$1.json"
}
setup=$(metric 6_report finish__timing__setup__ws)
hold=$(metric 6_report finish__timing__hold__ws)
violations=$(metric 5_2_route detailedroute__route__drc_errors)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
