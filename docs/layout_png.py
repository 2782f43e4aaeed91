"""Writes docs/img/layout_core.png, a picture of the drawn core (build/layout/
roubiq_core.gds, from `make layout`) with the kit's KLayout layer colours. Run with the
Python that has the klayout module: $PYTHON_EXE docs/layout_png.py (make datasheet).
Ends with an error if the GDS or the layer file is missing."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
gds = ROOT / "build/layout/roubiq_core.gds"
lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
for f in (gds, lyp):
    if not f.exists():
        sys.exit(f"layout_png: {f} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds), True)
view.load_layer_props(str(lyp))
top = view.active_cellview().layout().top_cell()
if top is None or top.bbox().empty():
    sys.exit("layout_png: the GDS has no drawn top cell")
view.max_hier()
view.zoom_fit()
box = top.dbbox()
h = 1400
w = max(200, int(h * box.width() / box.height()))
out = ROOT / "docs/img/layout_core.png"
out.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(out), w, h, 0, 0, 0, db.DBox(), False)
print(f"layout_png: {out.relative_to(ROOT)} ({w} x {h} px, core {box.width():.0f} x "
      f"{box.height():.0f} um)")
