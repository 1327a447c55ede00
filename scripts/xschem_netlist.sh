#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# xschem_netlist.sh: netlist one xschem leaf as a SPICE subcircuit
# ---------------------------------------------------------------------------
set -euo pipefail

schematic=$1
outdir=$2
cell=$(basename "$schematic" .sch)
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc

# Concurrent xschem runs need their own HOME with a .xschem folder, or some exit 1 with no netlist.
home=$(mktemp -d)
mkdir -p "$home/.xschem" "$outdir"
HOME=$home xschem -n -s -q -x -r --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$outdir" "$schematic" > "$outdir/$cell.xschem.log" 2>&1 || true
rm -rf "$home"

if ! grep -qi "^\.subckt $cell " "$outdir/$cell.spice" 2>/dev/null; then
    echo "xschem_netlist: no subcircuit $cell in $outdir/$cell.spice" >&2
    cat "$outdir/$cell.xschem.log" >&2
    exit 1
fi
