"""Render the core's GDS as a small PNG with the kit's layer colours and labels of its cells and main nets."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LAYERS = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
LABEL_LAYER = (1000, 0)
CELL_NAMES = {"xmirror": "mirror", "xcapa": "tcap A", "xcapb": "tcap B", "xcompa": "comp A", "xcompb": "comp B"}
# pins of the placed cells that name a main net of the core
CELL_NETS = {("xcapa", "RAMP"): "RAMPA", ("xcapb", "RAMP"): "RAMPB",
             ("xmirror", "OUTA"): "OUTA", ("xmirror", "OUTB"): "OUTB"}
CELL_HEIGHT_UM = 5.0
NET_HEIGHT_UM = 3.0


def texts(layout, cell):
    """Every text of the cell's own shapes, as (name, position in um)."""
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text.trans.disp.to_dtype(layout.dbu)
                found.append((shape.text_string, db.DPoint(position.x, position.y)))
    return found


def labels(layout, top):
    """The labels to draw: cell names at their centres, ports and main nets at their pins."""
    placed = []
    for instance in top.each_inst():
        use = instance_name(layout, top, instance)
        box = instance.dbbox()
        if use in CELL_NAMES:
            placed.append((CELL_NAMES[use], box.center(), CELL_HEIGHT_UM))
        for text, point in texts(layout, layout.cell(instance.cell_index)):
            net = CELL_NETS.get((use, text))
            if net:
                placed.append((net, instance.dcplx_trans * point, NET_HEIGHT_UM))
    seen = set()
    for text, point in texts(layout, top):
        if text not in seen:
            seen.add(text)
            placed.append((text, point, NET_HEIGHT_UM))
    return placed


def instance_name(layout, top, instance):
    # Magic writes the use name as GDS property 61
    value = instance.property(61)
    return value if value is not None else layout.cell(instance.cell_index).name


def draw_labels(layout, top, placed):
    """Draw each label centred on its point, or beside it for a port on the left or bottom edge.

    A label that would overlap one drawn before it moves down by its own height until it is clear.
    """
    generator = db.TextGenerator.default_generator()
    target = top.shapes(layout.layer(*LABEL_LAYER))
    edge = top.dbbox()
    drawn = []
    for text, point, height in placed:
        region = generator.text(text, layout.dbu, height)
        box = region.bbox().to_dtype(layout.dbu)
        x, y = point.x - box.center().x, point.y - box.center().y
        if point.x < edge.left + 1.0:
            x = point.x - box.right - 0.8
        elif point.y < edge.bottom + 1.0:
            y = point.y - box.top - 0.8
        moved = box.moved(x, y)
        while any(moved.overlaps(other.enlarged(0.3, 0.3)) for other in drawn):
            moved = moved.moved(0, -1.3 * height)
        drawn.append(moved)
        shift = moved.p1 - box.p1
        target.insert(region.moved(db.Vector(round(shift.x / layout.dbu), round(shift.y / layout.dbu))))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        sys.exit(f"plot: no GDS at {args.gds}")

    layout = db.Layout()
    layout.read(args.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot: {args.gds} has {len(tops)} top cells, not one")
    top = tops[0]
    placed = labels(layout, top)
    names = {text for text, _, _ in placed}
    missing = (set(CELL_NAMES.values()) | set(CELL_NETS.values())) - names
    if missing:
        sys.exit(f"plot: no label for {', '.join(sorted(missing))} in {args.gds}")
    draw_labels(layout, top, placed)

    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#000000")
    index = view.show_layout(layout, False)
    view.load_layer_props(str(LAYERS))
    node = lay.LayerPropertiesNode()
    node.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@{index + 1}"
    node.fill_color = node.frame_color = 0xffffff
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = top.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
