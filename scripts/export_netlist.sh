#!/usr/bin/env bash
# Export one xschem leaf to a SPICE subcircuit: scripts/export_netlist.sh xschem/CELL.sch OUTDIR
# xschem writes the subcircuit (top_is_subckt); its absolute sch_path line is replaced by a
# header naming the schematic, so the file is the same on every machine.
set -euo pipefail
sch=$1; out=$2
cell=$(basename "$sch" .sch)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
tmp=$(mktemp -d)
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl 'set top_is_subckt 1; set undo_type memory' -o "$tmp" -N "$cell.spice" "$sch" >"$tmp/log" 2>&1 || {
  cat "$tmp/log" >&2; echo "export_netlist: xschem failed on $sch" >&2; exit 1; }
[ -s "$tmp/$cell.spice" ] || { echo "export_netlist: no netlist for $sch" >&2; exit 1; }
grep -q "^\.subckt $cell " "$tmp/$cell.spice" || { echo "export_netlist: no .subckt $cell in the export" >&2; exit 1; }
{
  echo "* $cell: made by xschem from xschem/$cell.sch through 'make netlists'. Do not edit: edit the schematic."
  grep -v '^\*\* sch_path:' "$tmp/$cell.spice"
} > "$out/$cell.spice"
rm -rf "$tmp"
