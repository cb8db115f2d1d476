#!/bin/sh
# Ustov core picture
set -e
gds=${1:-build/layout/ustov_core.gds}
png=${2:-doc/layout.png}
echo "picture: drawing $gds into $png"

# Render the stream file with the kit's layer colours
"${PYTHON_EXE:-python3}" - "$gds" "$png" "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp" <<'PYTHON'
import sys
import klayout.lay as lay

gds, png, layers = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 860)
PYTHON
echo "picture: wrote $png"
