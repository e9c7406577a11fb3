#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# yosys-abc can hang when TERM is unset and TMPDIR is long
export TMPDIR=/tmp

work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work"

# the stock lvs target is left out because its deck can't read a resistor of the cells' CDL as installed
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" finish drc \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the run failed, see $work/flow.log" >&2
  exit 1
fi
