#!/usr/bin/env python3
"""The routed control logic as a picture (generator of doc/plots/logic_layout.png).

    $PYTHON_EXE scripts/layout_png.py RUN_FOLDER "flow bench run of commit XXXXXXX" [--out PNG]

RUN_FOLDER is the flow bench's work folder (build/flow, or a sign-off run's flow_build); its
results/asap7/pll_ctrl/base/6_final.gds is drawn with the platform's layer colours, metal and via
drawing layers only, and captioned with the run named. A missing GDS or layer file fails.
"""
import argparse
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "plots", "logic_layout.png")
GDS = os.path.join("results", "asap7", "pll_ctrl", "base", "6_final.gds")
SHOWN = re.compile(r"^(M[1-7]|V[0-6]) drawing$")
COLOURS = {"M1": 0x7f8c8d, "M2": 0x2e86c1, "M3": 0xcb4335, "M4": 0x28b463, "M5": 0xd68910,
           "M6": 0x8e44ad, "M7": 0x17a589}
WIDTH = 800


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("caption")
    ap.add_argument("--out", default=OUT)
    a = ap.parse_args()

    gds = os.path.join(a.run, GDS)
    lyp = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "asap7", "KLayout", "asap7.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("ruler-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    shown = 0
    for layer in view.each_layer():
        name = " ".join(layer.name.split()[3:])
        layer.visible = bool(SHOWN.match(name))
        shown += layer.visible
        colour = COLOURS.get(name.split(" ")[0], 0x1b2631)
        layer.fill_color = layer.frame_color = colour
        layer.dither_pattern = 0 if name.startswith("V") else 2
    if not shown:
        sys.exit(f"layout_png: no metal layer named in {lyp}")
    view.max_hier()

    # caption above the die, as a ruler with no ticks
    box = view.active_cellview().cell.dbbox()
    margin = 0.12 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.top + 0.5 * margin)
    ruler.p2 = db.DPoint(box.right, box.top + 0.5 * margin)
    ruler.fmt = f"pll_ctrl, ASAP7, {box.width():.1f} x {box.height():.1f} um: {a.caption}"
    ruler.style = lay.Annotation.StyleLine
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.main_position = lay.Annotation.PositionCenter
    view.insert_annotation(ruler)

    frame = db.DBox(box.left, box.bottom, box.right, box.top + margin)
    height = int(WIDTH * frame.height() / frame.width())
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    view.save_image_with_options(a.out, WIDTH, height, 0, 1, 0, frame, False)
    print(f"layout_png: wrote {a.out} ({os.path.getsize(a.out)} bytes)")


if __name__ == "__main__":
    main()
