#!/usr/bin/env bash
# Netlist one xschem schematic to build/NAME.spice as a .subckt
set -euo pipefail
schematic=$1
out=${2:-build}
name=$(basename "$schematic" .sch)
mkdir -p "$out" "${HOME:?HOME must be set}/.xschem"
PDK=ihp-sg13g2 xschem -n -s -q -x \
  --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
  --tcl 'set top_is_subckt 1; set undo_type memory' \
  -o "$out" "$schematic" >"$out/$name.xschem.log" 2>&1 || { cat "$out/$name.xschem.log"; exit 1; }

# xschem drops a device it can't resolve with only a comment
if [ ! -s "$out/$name.spice" ] || grep -q 'IS MISSING' "$out/$name.spice"; then
  echo "netlist of $schematic is missing or incomplete" >&2
  grep 'IS MISSING' "$out/$name.spice" >&2 || true
  exit 1
fi
grep -q "^\.subckt $name " "$out/$name.spice" || { echo "no .subckt $name in netlist" >&2; exit 1; }
