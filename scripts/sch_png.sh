#!/usr/bin/env bash
# A leaf cell's schematic as a PNG for the datasheet: xschem prints it as SVG (light colours, the whole
# sheet), ImageMagick renders it (the SVG names no font: DejaVu Sans is set for its text).
# Usage: scripts/sch_png.sh CELL PNG [DPI]    e.g. scripts/sch_png.sh ota_core doc/img/ota_core_sch.png
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cell=$1 png=$2 dpi=${3:-150}
: "${PDK_ROOT:?sch_png: PDK_ROOT is not set}" "${HOME:?sch_png: HOME is not set}"
rc="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$HOME/.xschem"
(cd "$root/xschem" && xschem -q -x --rcfile "$rc" --tcl 'set undo_type memory; set dark_colorscheme 0' \
   --command "xschem zoom_full; xschem print svg $tmp/$cell.svg; exit" "$cell.sch") >/dev/null
[ -s "$tmp/$cell.svg" ] || { echo "sch_png: xschem wrote no SVG of $cell" >&2; exit 1; }
sed -i 's/<svg /<svg font-family="DejaVu Sans" /' "$tmp/$cell.svg"
convert -density "$dpi" -background white -flatten -depth 8 -colors 32 "$tmp/$cell.svg" "PNG8:$png"
echo "sch_png: $png"
