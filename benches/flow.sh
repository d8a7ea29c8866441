#!/usr/bin/env bash
# Command bench "flow": the test-mode controller through the kit's stock
# OpenROAD flow (ORFS, platform sky130hd, flow/config.mk and flow/constraint.sdc),
# then its routed timing at the slow and at the fast corner, each read alone
# (flow/slack.tcl on the flow's extraction). Runs from the project root; works
# in $SIGNOFF_DIR if set, else build/flow. Prints
#   violations = N       detailed-routing DRC violations (the router's count)
#   setup_slack_ns = X   worst setup (and max-delay, recovery) slack, slow and fast
#   hold_slack_ns = X    worst hold slack, slow and fast
# and exits non-zero when the flow fails or a report is missing or unread.
set -euo pipefail

ROOT=$(pwd)
test -f "$ROOT/flow/config.mk" || { echo "flow.sh: run from the project root" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME (the ORFS flow folder) is not set}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
# A fresh run: ORFS's own folders only (signoff's files in $SIGNOFF_DIR stay).
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results"

LIBDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIBDIR/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB=$LIBDIR/sky130_fd_sc_hd__ff_n40C_1v95.lib

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
    NUM_CORES="${NUM_CORES:-2}" > "$WORK/flow.log" 2>&1; then
  tail -30 "$WORK/flow.log" >&2
  echo "flow.sh: the flow failed (log: $WORK/flow.log)" >&2
  exit 1
fi
echo "flow run: $(( $(date +%s) - start )) s"

RES=$WORK/results/sky130hd/tm_ctrl/base
LOGS=$WORK/logs/sky130hd/tm_ctrl/base
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$LOGS/5_2_route.json" "$LOGS/5_2_route.log"; do
  test -s "$f" || { echo "flow.sh: missing $f" >&2; exit 1; }
done

# Routing violations: the router's metric, and its log's last count, must agree.
viol_json=$(python3 -c '
import json, sys
v = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
print(int(v) if isinstance(v, (int, float)) else "")' "$LOGS/5_2_route.json")
viol_log=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$LOGS/5_2_route.log" | tail -1)
if [[ -z "$viol_json" || -z "$viol_log" || "$viol_json" != "$viol_log" ]]; then
  echo "flow.sh: routing violations unread (metric '$viol_json', log '$viol_log')" >&2
  exit 1
fi

# Slack: one openroad session a corner.
for corner in slow fast; do
  lib=$SLOW_LIB; [[ $corner == fast ]] && lib=$FAST_LIB
  if ! CORNER=$corner LIB=$lib RESULTS=$RES SDC=$ROOT/flow/constraint.sdc \
      openroad -exit -no_init "$ROOT/flow/slack.tcl" > "$WORK/slack_$corner.log" 2>&1; then
    tail -20 "$WORK/slack_$corner.log" >&2
    echo "flow.sh: timing at $corner failed" >&2
    exit 1
  fi
done
python3 - "$WORK" "$viol_json" <<'PY'
import re, sys
work, viol = sys.argv[1], int(sys.argv[2])
worst = {}
for corner in ("slow", "fast"):
    text = open(f"{work}/slack_{corner}.log").read()
    if re.search(r"^Error|\[ERROR", text, re.M):
        sys.exit(f"flow.sh: errors in slack_{corner}.log")
    for kind in ("setup", "hold"):
        m = re.findall(rf"^slack {corner} {kind} (-?[0-9.]+(?:e[-+]?\d+)?)$", text, re.M)
        if len(m) != 1:
            sys.exit(f"flow.sh: no {kind} slack at {corner}")
        value = float(m[0])
        # OpenSTA gives a huge number where no path is timed: unread, not a pass.
        if abs(value) > 1e6:
            sys.exit(f"flow.sh: no timed {kind} path at {corner}")
        print(f"{kind} slack at {corner}: {value:.3f} ns")
        worst[kind] = min(worst.get(kind, value), value)
print(f"violations = {viol}")
print(f"setup_slack_ns = {worst['setup']:.3f}")
print(f"hold_slack_ns = {worst['hold']:.3f}")
PY
