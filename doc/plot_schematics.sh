#!/bin/bash
# Schematic pictures of the leaf cells

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
cells="${CELLS:-espalto_bias espalto_input_stage espalto_second_stage espalto_feedback espalto_cmfb espalto_rrl}"
scale=0.8
limit=300000

# Check the tools first, so that a missing one fails the run
for tool in xschem xvfb-run magick; do
    command -v $tool > /dev/null || { echo "plot_schematics: $tool not found"; exit 1; }
done
[ -f "$rcfile" ] || { echo "plot_schematics: no $rcfile"; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$HOME/.xschem"

status=0
for cell in $cells; do
    raw=$work/$cell.png
    png=$root/doc/schematic_$cell.png
    echo "$cell: plotting xschem/$cell.sch"

    # Frame the whole drawing with a margin, at a fixed scale in pixels per unit
    cat > "$work/$cell.tcl" <<EOF
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set x1 [expr {\$x1 - 40}]
set y1 [expr {\$y1 - 40}]
set x2 [expr {\$x2 + 40}]
set y2 [expr {\$y2 + 40}]
set width [expr {int((\$x2 - \$x1) * $scale)}]
set height [expr {int((\$y2 - \$y1) * $scale)}]
xschem print png $raw \$width \$height \$x1 \$y1 \$x2 \$y2
exit
EOF

    # Print on white under Xvfb, because xschem needs a display for PNG
    if ! xvfb-run -a -s '-screen 0 1280x1024x24' xschem -q --rcfile "$rcfile" \
            --tcl 'set undo_type memory; set dark_colorscheme 0' \
            --script "$work/$cell.tcl" "$root/xschem/$cell.sch" > "$work/$cell.log" 2>&1; then
        echo "$cell: xschem failed"
        tail -5 "$work/$cell.log"
        status=1
        continue
    fi
    if [ ! -s "$raw" ]; then
        echo "$cell: xschem wrote no picture"
        tail -5 "$work/$cell.log"
        status=1
        continue
    fi

    # Reduce to a 16-colour palette, which keeps the ripple loop under the size limit
    # The palette's lightest colour comes out slightly grey, so it is set back to white.
    magick "$raw" +dither -colors 16 -fuzz 1% -fill white -opaque white \
        -define png:compression-level=9 "PNG8:$png" || { status=1; continue; }

    # Check the size and the background
    size=$(stat -c %s "$png")
    read -r width height corner < <(magick "$png" -format '%w %h %[pixel:p{0,0}]\n' info:)
    echo "$cell: doc/schematic_$cell.png, $width x $height pixels, $size bytes, corner $corner"
    if [ "$size" -ge $limit ]; then
        echo "$cell: picture is $size bytes, limit $limit"
        status=1
    fi
    case "$corner" in
        white | "srgb(255,255,255)" | "gray(255)") ;;
        *) echo "$cell: background is $corner, not white"; status=1 ;;
    esac
done

[ $status = 0 ] && echo "plot_schematics: all pictures written" || echo "plot_schematics: failed"
exit $status
