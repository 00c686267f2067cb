#!/bin/bash
set -eu

if [ $# -ne 2 ]; then
  echo "usage: $0 CELL OUTDIR" >&2
  exit 2
fi

cell=$1
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH=$here

if [ ! -f "$here/$cell.sch" ]; then
  echo "netlist.sh: no schematic $here/$cell.sch" >&2
  exit 1
fi

# xschem exits 1 without a netlist when it cannot create $HOME/.xschem
mkdir -p "$HOME/.xschem" "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice
rm -f "$netlist"

# TOP-LEVEL SUBCIRCUIT
# top_is_subckt takes the port order from $cell.sym, so the symbol is the reference for it.
cd "$outdir"
xschem -n -s -q -x -r \
  --rcfile "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$outdir" -N "$cell.spice" \
  "$here/$cell.sch"

if [ ! -s "$netlist" ] || ! grep -qi "^\.subckt $cell " "$netlist"; then
  echo "netlist.sh: xschem wrote no subcircuit for $cell" >&2
  exit 1
fi
