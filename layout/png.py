#!/usr/bin/env python3
"""Generator of doc/dco_core_layout.png: the built build/layout/dco_core.gds drawn with the
klayout module ($PYTHON_EXE), the kit's layer properties, all levels shown.
    $PYTHON_EXE layout/png.py [GDS] [PNG] [COMMIT]
The caption line names the commit the GDS was built from."""
import os, subprocess, sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dco_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/dco_core_layout.png"
commit = sys.argv[3] if len(sys.argv) > 3 else subprocess.check_output(
    ["git", "rev-parse", "--short", "HEAD"], text=True).strip()
lyp = os.path.join(os.environ.get("PDK_ROOT") or sys.exit("png.py: PDK_ROOT is not set"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.add_missing_layers()
ly = view.cellview(0).layout()
top = ly.top_cell()
bb = top.dbbox()
# caption as a text in the picture's own layout (a layer no mask uses)
li = ly.layer(db.LayerInfo(255, 0, "caption"))
top.shapes(li).insert(db.DText("dco_core, %.1f x %.1f um, from commit %s (layout/dco_core.tcl; drawn by layout/png.py)"
                               % (bb.width(), bb.height(), commit), db.DTrans(bb.left, bb.bottom - 3.0)))
view.add_missing_layers()
view.zoom_box(db.DBox(bb.left - 2, bb.bottom - 6, bb.right + 2, bb.top + 2))
view.save_image(png, 900, 900)
print("wrote %s (%d bytes) from %s at commit %s" % (png, os.path.getsize(png), gds, commit))
