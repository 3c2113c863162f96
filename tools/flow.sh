#!/usr/bin/env bash
# ============================================================================
# flow.sh    Calibration logic through the stock OpenROAD flow
# ============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow.sh: $tool is not installed" >&2; exit 1; }
done

# stale reports must never be read
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Yosys's abc can hang where TMPDIR is long, as it is under a bench folder.
export TMPDIR=/tmp

# The flow's Makefile is not safe under parallel make, so the job server and
# flags of an outer make (make -j 4 test) are kept from it.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Under signoff the flow takes the one core that OMP_NUM_THREADS gives it.
# Alone it takes at most two, which route this block as fast as eight with
# a fifth less CPU and the same result.
cores=${NUM_CORES:-${OMP_NUM_THREADS:-$(( $(nproc) < 2 ? $(nproc) : 2 ))}}

# flow
start=$SECONDS
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        NUM_CORES="$cores" >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $((SECONDS - start))"

# figures
python3 "$root/tools/flow_figures.py" "$work"
