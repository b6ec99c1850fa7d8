#!/bin/bash
# Stage schematic picture
set -euo pipefail

# type out the datasheet's doc/plots/euplo_stage_schematic.png from xschem/euplo_stage.sch, from the project root
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
XSCHEMRC=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
SCH=xschem/euplo_stage.sch
PNG=doc/plots/euplo_stage_schematic.png
WIDTH=3000
HEIGHT=1100

# check the tools and inputs
for tool in xschem xvfb-run convert; do
  command -v $tool > /dev/null || { echo "euplo_stage_schematic: $tool not found" >&2; exit 1; }
done
for file in $XSCHEMRC $SCH; do
  test -f $file || { echo "euplo_stage_schematic: $file not found" >&2; exit 1; }
done

# draw the whole sheet on a light background under a virtual display
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p build/xschem-home/.xschem
echo "drawing $SCH at ${WIDTH}x${HEIGHT}"
HOME=$(pwd)/build/xschem-home xvfb-run -a -s "-screen 0 ${WIDTH}x${HEIGHT}x24" \
  xschem -q --rcfile $XSCHEMRC --tcl 'set dark_colorscheme 0; set undo_type memory' \
  --command "xschem zoom_full; xschem print png $tmp/sheet.png $WIDTH $HEIGHT; exit" $SCH
test -s $tmp/sheet.png || { echo "euplo_stage_schematic: xschem wrote no picture" >&2; exit 1; }

# trim the margin, keep 32 colours
echo "trimming into $PNG"
convert $tmp/sheet.png -trim +repage -strip -colors 32 \
  -set comment "typed out by doc/plots/euplo_stage_schematic.sh from xschem/euplo_stage.sch" \
  -define png:exclude-chunks=date,time PNG8:$PNG
test -s $PNG || { echo "euplo_stage_schematic: convert wrote no $PNG" >&2; exit 1; }
echo "wrote $PNG ($(stat -c %s $PNG) bytes)"
