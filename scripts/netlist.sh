#!/usr/bin/env bash
# Netlist one xschem leaf cell to build/netlist/CELL.spice as a .subckt with its pins as ports.
# Usage: scripts/netlist.sh CELL [CELL ...]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?netlist: PDK_ROOT is not set (the folder that holds the ihp-sg13g2 kit)}" "${HOME:?netlist: HOME is not set}"
rc="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
[ -f "$rc" ] || { echo "netlist: no xschemrc at $rc (PDK_ROOT=$PDK_ROOT)" >&2; exit 1; }
# xschem run without $HOME/.xschem sometimes exits 1 with no netlist
mkdir -p "$root/build/netlist" "$HOME/.xschem"
for cell in "$@"; do
  sch="$root/xschem/$cell.sch"
  out="$root/build/netlist/$cell.spice"
  [ -f "$sch" ] || { echo "netlist: no schematic $sch" >&2; exit 1; }
  rm -f "$out"
  (cd "$root/xschem" && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$rc" \
      --tcl 'set undo_type memory; set top_is_subckt 1' -o "$root/build/netlist" -N "$cell.spice" "$sch") >/dev/null
  grep -q "^\.subckt $cell " "$out" || { echo "netlist: $out has no .subckt $cell" >&2; exit 1; }
  echo "netlist: $out"
done
