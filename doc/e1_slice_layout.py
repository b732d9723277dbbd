"""Generates doc/e1_slice_layout.png, a picture of the drawn E1 slice, from build/gds/e1_slice.gds (make layout)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/e1_slice.gds"
PNG = ROOT / "doc/e1_slice_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# the implants, wells and fill markers hide the wiring at this scale
HIDDEN = {1, 14, 7, 31, 28, 111, 52, 24, 39, 40, 46, 113, 235, 189, 63}

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run make layout first")
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
for layer in view.each_layer():
    layer.visible = layer.source_layer not in HIDDEN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PNG), 1400, 380)
print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")
