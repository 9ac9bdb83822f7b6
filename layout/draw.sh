#!/bin/sh
# Draw one cell in Magic from layout/CELL.tcl, with its LEF abstract: sh layout/draw.sh CELL
set -eu

if [ $# -ne 1 ]; then
  echo "usage: sh layout/draw.sh CELL" >&2
  exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
script=$here/$cell.tcl
gds=$root/build/gds/$cell.gds
magicrc=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

if [ ! -f "$script" ]; then
  echo "draw.sh: no script $script" >&2
  exit 1
fi
if [ ! -f "$magicrc" ]; then
  echo "draw.sh: no Magic rc file $magicrc" >&2
  exit 1
fi
mkdir -p "$root/build/gds" "$root/build/lef"

# SCRATCH
# Magic runs in an empty folder, so that no stray .mag file is read in place of a new cell.
work=$(mktemp -d "${TMPDIR:-/tmp}/draw.$cell.XXXXXX")
trap 'rm -rf "$work"' EXIT
lef=$root/build/lef/$cell.lef
rm -f "$gds" "$lef"

# MAGIC
# The script draws into the empty cell CELL, which is the edit cell. Any Tcl error
# ends Magic with status 1, because batch Magic otherwise exits 0 after an error.
# The kit's generators name their cells with random suffixes: a fixed seed keeps the
# names the same from run to run, and the cell's own prefix keeps them apart from
# those of other cells when the GDS files are merged.
cat > "$work/run.tcl" <<TCL
if {[catch {
  random seed 1
  load $cell
  select top cell
  edit
  source {$here/common.tcl}
  set gds_folder {$root/build/gds}
  source {$script}
  foreach name [cellname list allcells] {
    if {\$name ne "$cell" && \$name ne "(UNNAMED)" && ![string match "${cell}_*" \$name]} {
      cellname rename \$name ${cell}_\$name
    }
  }
  load $cell
  select top cell
  gds write {$work/$cell.gds}
  lef write {$work/$cell.lef} -hide
} message]} {
  puts stderr "draw.sh: \$message"
  exit 1
}
exit 0
TCL
if ! (cd "$work" && magic -dnull -noconsole -rcfile "$magicrc" "$work/run.tcl" \
        </dev/null >"$work/magic.log" 2>&1); then
  tail -n 30 "$work/magic.log" >&2
  echo "draw.sh: Magic failed on $script" >&2
  exit 1
fi
if [ ! -s "$work/$cell.gds" ]; then
  tail -n 30 "$work/magic.log" >&2
  echo "draw.sh: Magic wrote no GDS for $cell" >&2
  exit 1
fi

# LEF
# The pins are the labelled ports of the top cell. With -hide every other shape of a layer
# becomes one obstruction over the whole cell, so a router keeps off the cell's own wiring.
if ! grep -q "CLASS BLOCK" "$work/$cell.lef" 2>/dev/null; then
  tail -n 30 "$work/magic.log" >&2
  echo "draw.sh: Magic wrote no block abstract for $cell" >&2
  exit 1
fi
mv "$work/$cell.lef" "$lef"

# GDS FIX-UP
# Magic writes rppd without its EXTBlock layer, which the kit's DRC deck needs.
"${PYTHON_EXE:-python3}" "$here/extblock.py" "$work/$cell.gds" "$work/$cell.fixed.gds"
mv "$work/$cell.fixed.gds" "$gds"
echo "draw.sh: wrote $gds"
