#!/bin/sh
# Write the SPICE subcircuit of one cell: sh xschem/netlist.sh CELL OUTDIR
set -eu

if [ $# -ne 2 ]; then
  echo "usage: sh xschem/netlist.sh CELL OUTDIR" >&2
  exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice

if [ ! -f "$here/$cell.sch" ]; then
  echo "netlist.sh: no schematic $here/$cell.sch" >&2
  exit 1
fi

# USER FOLDER
# A missing or empty HOME gets a throwaway one, so that nothing is written to /.
if [ -z "${HOME:-}" ]; then
  HOME=$(mktemp -d)
  export HOME
  trap 'rm -rf "$HOME"' EXIT
fi
mkdir -p "$HOME/.xschem"

# top_is_subckt keeps the .subckt/.ends lines live, with the ports in the
# order of the cell's own symbol.
rm -f "$netlist"
xschem -n -s -q -x --rcfile "$here/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$outdir" -N "$cell.spice" "$here/$cell.sch"

if ! grep -qi "^\.subckt $cell " "$netlist" 2>/dev/null; then
  echo "netlist.sh: no subcircuit $cell written to $netlist" >&2
  exit 1
fi
