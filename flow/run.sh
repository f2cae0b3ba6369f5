#!/usr/bin/env bash
# Runs the stock OpenROAD flow on the control block into build/flow and prints its CPU time.
set -eo pipefail
cd "$(dirname "$0")/.."
rm -rf build/flow
mkdir -p build/flow
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/build/flow" > build/flow/flow.log 2>&1 || {
	tail -n 40 build/flow/flow.log >&2
	exit 1
}
tail -n 25 build/flow/flow.log
echo "flow: user and system CPU time of this script, then of the flow's processes:"
times
