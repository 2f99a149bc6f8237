#!/usr/bin/env bash
# Sequencer through OpenROAD
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/seq_flow.sh WORK_FOLDER" >&2
    exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
work=$(realpath -m "$1")
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
export TMPDIR=/tmp
start=$(date +%s)

orfs() {
    make -s -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Start from an empty work folder
# The folder is removed first, so refuse one that holds the project.
case "$root/" in
    "$work"/*) echo "seq_flow: $work holds the project; name a folder inside build/" >&2; exit 2 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow from RTL to the final layout
echo "seq_flow: OpenROAD-flow-scripts, sky130hd, in $work"
if ! orfs > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "seq_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
odb="$work/results/sky130hd/seq/base/6_final.odb"
[ -f "$odb" ] || { echo "seq_flow: the flow wrote no $odb" >&2; exit 1; }
echo "seq_flow: routed after $(( $(date +%s) - start )) s"

# Time the routed block, one corner loaded at a time
rules="$PDK_ROOT/sky130A/libs.tech/openlane"
for corner in slow fast; do
    liberty=$(orfs "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    case $corner in
        slow) extraction="$rules/rules.openrcx.sky130A.max.calibre" ;;
        fast) extraction="$rules/rules.openrcx.sky130A.min.calibre" ;;
    esac
    echo "seq_flow: timing at $corner with $(basename "$liberty") and $(basename "$extraction")"
    if ! SEQ_CORNER=$corner SEQ_LIBERTY=$liberty SEQ_ODB=$odb SEQ_RCX_RULES=$extraction \
        SEQ_SDC="$flow_dir/seq.sdc" SEQ_OUT="$work/sta_$corner" \
        openroad -exit -no_init -no_splash -threads 1 "$flow_dir/seq_sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "seq_flow: timing failed at $corner, see $work/sta_$corner.log" >&2
        exit 1
    fi
done

# Write the routed block as kit cells
if ! SEQ_ODB=$odb SEQ_CELL_SPICE="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    SEQ_CDL="$work/seq.cdl" openroad -exit -no_init -no_splash -threads 1 "$flow_dir/seq_cdl.tcl" > "$work/cdl.log" 2>&1 \
    || [ ! -s "$work/seq.cdl" ]; then
    tail -n 20 "$work/cdl.log" >&2
    echo "seq_flow: write_cdl failed, see $work/cdl.log" >&2
    exit 1
fi
echo "seq_flow: wrote $work/seq.cdl"

# Print the figures
cd "$root"
python3 -m zammux.flow_report "$work"
echo "seq_flow: done in $(awk -v s=$(( $(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }') minutes"
