#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   routed block drawn to a small PNG
# ============================================================================

import argparse
import os
import re
import xml.etree.ElementTree as ElementTree
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

DEFAULT_WIDTH   = 600
SIZE_LIMIT      = 150_000

# Only metal and via drawings are shown: device layers hide the routing at this size
PALETTE         = [0x9e9e9e, 0x1f77b4, 0xd62728, 0x2ca02c, 0xff7f0e, 0x9467bd, 0x8c564b]
SHOWN_LAYERS    = re.compile(r"^\d+\s*/\s*0\s+(M|V)[1-9]\s+drawing$")


def routing_layers():
    """GDS layer and datatype of each metal and via drawing, from the kit's layer names."""
    shown = set()
    for node in ElementTree.parse(layer_properties()).getroot().iter("properties"):
        name = node.findtext("name") or ""
        source = node.findtext("source") or ""
        if SHOWN_LAYERS.match(name.strip()):
            layer, datatype = source.split("@")[0].split("/")
            shown.add((int(layer), int(datatype)))
    if not shown:
        raise SystemExit("no metal or via layer in the layer properties")
    return shown


def layer_properties():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("FLOW_HOME is not set")
    path = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}")
    return path


def draw(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise SystemExit(f"{gds}: no drawn top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("transparent", "true")
    view.load_layout(str(gds), True)
    # Default colours: the kit's layer properties file draws nothing when
    # loaded into a standalone view, so only its layer names are used
    shown = routing_layers()
    colours = {key: PALETTE[i % len(PALETTE)] for i, key in enumerate(sorted(shown))}
    view.max_hier()
    drawn = 0
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in colours
        if node.visible:
            node.fill_color = 0xff000000 | colours[key]
            node.frame_color = 0xff000000 | colours[key]
            node.dither_pattern = 0
            drawn += 1
    if drawn == 0:
        raise SystemExit(f"{gds}: no metal or via layer drawn")
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)

    size = png.stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"{png} is {size} bytes, over {SIZE_LIMIT}: give a smaller --width")
    print(f"{png}: {width} x {height} px, {size} bytes, {box.width():.1f} x {box.height():.1f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw a routed GDS to a PNG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=DEFAULT_WIDTH)
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"no GDS at {args.gds}")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    draw(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
