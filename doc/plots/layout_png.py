#!/usr/bin/env python3
# Makes doc/img/vga_core_layout.png from build/layout/vga_core.gds (run make layout first).
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "layout" / "vga_core.gds"
PNG = ROOT / "doc" / "img" / "vga_core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

if not GDS.exists():
    sys.exit(f"{GDS} is missing: run make layout")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(GDS))
view.load_layer_props(str(LAYERS))
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 1200, 900)
print(f"wrote {PNG}")
