#!/usr/bin/env bash
# Are the tools, the kit and the flow that `make lib` / `make test` use all here?  One line naming the
# first thing missing, exit 1; nothing printed and exit 0 when all are.  (.ci/run and `make deps`.)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PDK=${PDK:-sky130A}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
for t in magic netgen ngspice klayout openroad sta yosys iverilog vvp; do
    command -v "$t" >/dev/null || { echo "missing tool: $t (not on PATH)"; exit 1; }
done
for d in "$PDK_ROOT/$PDK" "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd" "$PDK_ROOT/$PDK/libs.tech/magic" \
         "$PDK_ROOT/$PDK/libs.tech/netgen" "$PDK_ROOT/$PDK/libs.tech/klayout/drc" "$PDK_ROOT/$PDK/libs.tech/combined" \
         "$PDK_ROOT/$PDK/libs.tech/ngspice"; do
    [ -d "$d" ] || { echo "missing kit folder: $d (PDK_ROOT=$PDK_ROOT, PDK=$PDK)"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "missing flow: $FLOW_HOME/Makefile (FLOW_HOME=$FLOW_HOME)"; exit 1; }
[ -d "$FLOW_HOME/platforms/sky130hd" ] || { echo "missing flow platform: $FLOW_HOME/platforms/sky130hd"; exit 1; }
exit 0
