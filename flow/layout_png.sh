#!/bin/bash
# Writes doc/logic_layout.png, the routed logic as the flow draws it (its final_routing image, scaled to
# 640 pixels): bash flow/layout_png.sh [WORK], WORK the flow's work folder (build/flow by default).
# The committed doc/logic_layout.png is this script's output.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-$ROOT/build/flow}
IMG=$WORK/reports/ihp-sg13g2/mudlark_ctrl/base/final_routing.webp.png
test -s "$IMG" || { echo "layout_png.sh: no $IMG (run the flow first)"; exit 1; }
convert "$IMG" -resize 640x640 -strip -colors 64 "$ROOT/doc/logic_layout.png"
