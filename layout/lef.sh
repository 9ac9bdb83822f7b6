#!/bin/sh
# Write the LEF abstract of one drawn cell from its GDS: sh layout/lef.sh CELL
set -eu

if [ $# -ne 1 ]; then
  echo "usage: sh layout/lef.sh CELL" >&2
  exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
gds=$root/build/gds/$cell.gds
lef=$root/build/lef/$cell.lef
magicrc=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

if [ ! -f "$gds" ]; then
  echo "lef.sh: no layout $gds" >&2
  exit 1
fi
mkdir -p "$root/build/lef"
work=$(mktemp -d "${TMPDIR:-/tmp}/lef.$cell.XXXXXX")
trap 'rm -rf "$work"' EXIT
rm -f "$lef"

# The pins are the labelled ports of the top cell. With -hide every other shape of a layer
# becomes one obstruction over the whole cell, so the chip's router keeps off the macro's
# own wiring.
cat > "$work/run.tcl" <<TCL
if {[catch {
  gds readonly true
  gds read {$gds}
  load $cell
  lef write {$work/$cell.lef} -hide
} message]} {
  puts stderr "lef.sh: \$message"
  exit 1
}
exit 0
TCL
if ! (cd "$work" && magic -dnull -noconsole -rcfile "$magicrc" "$work/run.tcl" \
        </dev/null >"$work/magic.log" 2>&1); then
  tail -n 30 "$work/magic.log" >&2
  echo "lef.sh: Magic failed on $gds" >&2
  exit 1
fi
if ! grep -q "CLASS BLOCK" "$work/$cell.lef" 2>/dev/null; then
  tail -n 30 "$work/magic.log" >&2
  echo "lef.sh: Magic wrote no block abstract for $cell" >&2
  exit 1
fi
mv "$work/$cell.lef" "$lef"
echo "lef.sh: wrote $lef"
