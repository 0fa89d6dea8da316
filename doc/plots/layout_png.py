# ============================================================================
# layout_png.py    PNG views of a drawn column
# ============================================================================
# usage: $PYTHON_EXE doc/plots/layout_png.py GDS CELL PREFIX
# writes PREFIX.png, PREFIX_cells.png and PREFIX_periphery.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, top_name, prefix = sys.argv[1:4]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ----------------------------------------------------------------------------
# Layers shown, in the kit's colours, bottom to top
# ----------------------------------------------------------------------------

SHOWN = [
    ("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44), ("lvtn", 125, 44),
    ("poly", 66, 20), ("licon1", 66, 44), ("li1", 67, 20), ("mcon", 67, 44),
    ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20), ("via2", 69, 44),
    ("met3", 70, 20),
]
LABELS = [(67, 5), (68, 5), (69, 5), (70, 5)]
NOTES = (255, 0)
TEXT_SIZE = 0.22        # um, at the close views' scale
MARGIN = 0.3

source = db.Layout()
source.read(gds)
column = source.cell(top_name)
if column is None:
    sys.exit(f"{gds} has no cell {top_name}")

# ----------------------------------------------------------------------------
# Pieces of the column, clipped and placed in a picture layout
# ----------------------------------------------------------------------------


class Picture:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = source.dbu
        self.cell = self.layout.create_cell("picture")
        self.layers = {(l, d): self.layout.layer(l, d) for _, l, d in SHOWN}
        self.notes = self.layout.layer(*NOTES)
        self.extent = db.DBox()

    def place(self, box, trans, label_size=None):
        """Copy the column's shapes inside box (um), moved by trans."""
        clip = db.Region(box.to_itype(source.dbu))
        itrans = db.ICplxTrans(trans, source.dbu)
        for (l, d), index in self.layers.items():
            layer = source.find_layer(l, d)
            if layer is None:
                continue
            shapes = db.Region(column.begin_shapes_rec_touching(layer, box)) & clip
            self.cell.shapes(index).insert(shapes.transformed(itrans))
        if label_size is None:
            return

        # Line names go at the piece's left edge and track names, turned,
        # above or below it.  The column's own pin names go first, and a
        # leaf's port name is left out where it would overlap one.
        found = []
        for l, d in LABELS:
            layer = source.find_layer(l, d)
            if layer is None:
                continue
            it = column.begin_shapes_rec_touching(layer, box)
            while not it.at_end():
                shape = it.shape()
                if shape.is_text():
                    text = shape.dtext.transformed(it.dtrans())
                    point = db.DPoint(text.x, text.y)
                    if box.contains(point):
                        found.append((it.cell_index() != column.cell_index(), l, text.string, point))
                it.next()
        placed = box.transformed(trans)
        kept = []
        names = set()
        for _, layer, string, point in sorted(found, key=lambda item: item[:2]):
            spot = trans * point
            if layer == 68:
                spot, angle, align = db.DPoint(placed.left - 0.1, spot.y), 0, "r"
            elif layer == 69 and point.y > box.center().y:
                spot, angle, align = db.DPoint(spot.x, placed.top + 0.1), 90, "l"
            elif layer == 69:
                spot, angle, align = db.DPoint(spot.x, placed.bottom - 0.1), 90, "r"
            else:
                angle, align = 0, "c"
            room = self.room(string, spot, label_size, align, angle)
            if string not in names and not any(room.overlaps(other) for other in kept):
                kept.append(room)
                names.add(string)
                self.note(string, spot, label_size, align, angle)

    @staticmethod
    def room(string, point, size, align, angle):
        """Box that a note takes, roughly."""
        length = len(string) * size * 0.75
        start = -{"l": 0, "c": length / 2, "r": length}[align]
        if angle == 90:
            return db.DBox(point.x - size / 2, point.y + start, point.x + size / 2, point.y + start + length)
        return db.DBox(point.x + start, point.y - size / 2, point.x + start + length, point.y + size / 2)

    def note(self, string, point, size=TEXT_SIZE, align="l", angle=0):
        text = db.DText(string, db.DTrans(angle // 90, False, point.x, point.y))
        text.size = size
        text.font = 2
        text.halign = {"l": 0, "c": 1, "r": 2}[align]
        text.valign = 1
        self.cell.shapes(self.notes).insert(text)
        self.extent += self.room(string, point, size, align, angle)

    def legend(self, x, y, columns, step, size=TEXT_SIZE):
        """Swatches of every shown layer in rows of the given count."""
        side = size * 1.4
        for n, (name, l, d) in enumerate(SHOWN):
            sx = x + (n % columns) * step
            sy = y - (n // columns) * side * 1.6
            box = db.DBox(sx, sy - side / 2, sx + side, sy + side / 2)
            self.cell.shapes(self.layers[(l, d)]).insert(box)
            self.note(name, db.DPoint(sx + side * 1.3, sy), size)

    def scale_bar(self, x, y, length):
        self.cell.shapes(self.layers[(68, 20)]).insert(db.DBox(x, y, x + length, y + 0.08))
        self.note(f"{length:g} um", db.DPoint(x + length / 2, y + 0.3), align="c")

    def save(self, png, pixels_per_um):
        view = lay.LayoutView()
        view.set_config("background-color", "#000000")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.set_config("text-color", "#ffffff")
        view.show_layout(self.layout, False)
        view.load_layer_props(lyp)
        names = {name for name, _, _ in SHOWN}
        it = view.begin_layers()
        while not it.at_end():
            props = it.current().dup()
            layer_name = props.name.split(" ")[0]
            props.visible = layer_name.split(".")[0] in names and layer_name.endswith(".drawing")
            if props.name.startswith("lvtn"):
                props.dither_pattern = 1
                props.frame_color = 0xff96c8ff
            view.set_layer_properties(it, props)
            it.next()
        notes = lay.LayerPropertiesNode()
        notes.source = f"{NOTES[0]}/{NOTES[1]}"
        notes.frame_color = 0xffffff
        notes.fill_color = 0xffffff
        view.insert_layer(view.end_layers(), notes)
        view.select_cell(self.cell.cell_index(), 0)
        view.max_hier()
        box = (self.cell.dbbox() + self.extent).enlarged(MARGIN, MARGIN)
        view.zoom_box(box)
        view.save_image(png, round(box.width() * pixels_per_um), round(box.height() * pixels_per_um))


# ----------------------------------------------------------------------------
# Blocks of the column
# ----------------------------------------------------------------------------

blocks = {}
for inst in column.each_inst():
    blocks[inst.cell.name] = inst.dbbox()
array = blocks.pop("cell_array")
pitch_x1 = min(box.left for box in blocks.values())
pitch_x2 = max(box.right for box in blocks.values())
bottom = min(box.bottom for box in blocks.values())
top = max(box.top for box in blocks.values())
array_mid = (array.bottom + array.top) / 2

# ----------------------------------------------------------------------------
# Whole column, lying in three strips: periphery below the array, lower
# half of the array, upper half with the precharger
# ----------------------------------------------------------------------------

picture = Picture()
cuts = [bottom, array.bottom, array_mid, top]
thickness = pitch_x2 - pitch_x1
strip_step = thickness + 1.6
for n in range(3):
    box = db.DBox(pitch_x1, cuts[n], pitch_x2, cuts[n + 1])
    y0 = -n * strip_step
    trans = db.DCplxTrans(1, 270, False, -cuts[n], y0 + pitch_x2)
    picture.place(box, trans)
    parts = [(name, b) for name, b in blocks.items() if b.top > cuts[n] and b.bottom < cuts[n + 1]]
    if array.top > cuts[n] and array.bottom < cuts[n + 1]:
        half = "rows 0 to 7" if cuts[n] < array_mid else "rows 8 to 15"
        parts.append((f"cell_array, {half}", array))
    for name, b in parts:
        x1 = max(b.bottom, cuts[n]) - cuts[n]
        x2 = min(b.top, cuts[n + 1]) - cuts[n]
        picture.note(name, db.DPoint((x1 + x2) / 2, y0 + thickness + 0.6), 0.55, "c")
        picture.cell.shapes(picture.notes).insert(db.DBox(x1, y0 + thickness + 0.1, x2, y0 + thickness + 0.12))
picture.note("column lying, sense amplifier at the left end", db.DPoint(0, -3 * strip_step + 1.2), 0.5)
picture.scale_bar(cuts[3] - cuts[2] - 5, -3 * strip_step + 1.05, 5)
picture.legend(0, -3 * strip_step, 7, 4.4, 0.34)
picture.save(f"{prefix}.png", 36)

# ----------------------------------------------------------------------------
# Two mirrored cells: rows 0 and 1 share their bitline contacts
# ----------------------------------------------------------------------------

array_inst = next(inst for inst in column.each_inst() if inst.cell.name == "cell_array")
rows = sorted((inst.dbbox().transformed(array_inst.dcplx_trans) for inst in array_inst.cell.each_inst()),
              key=lambda box: box.bottom)
box = db.DBox(pitch_x1, array.bottom, pitch_x2, rows[1].top)
picture = Picture()
picture.place(box, db.DCplxTrans(), 0.11)
for n in range(2):
    picture.note(f"row {n}", db.DPoint(pitch_x2 + 0.2, (rows[n].bottom + rows[n].top) / 2), 0.16)
picture.scale_bar(pitch_x1, array.bottom - 1.1, 1)
picture.legend(pitch_x1, array.bottom - 1.5, 2, 1.3, 0.16)
picture.save(f"{prefix}_cells.png", 90)

# ----------------------------------------------------------------------------
# Periphery: precharger, write driver and sense amplifier side by side
# ----------------------------------------------------------------------------

picture = Picture()
order = sorted(blocks.items(), key=lambda item: -item[1].top)
x = 0.0
for name, b in order:
    box = db.DBox(pitch_x1, b.bottom, pitch_x2, b.top)
    picture.place(box, db.DCplxTrans(1, 0, False, x - pitch_x1, -b.top), 0.16)
    picture.note(name, db.DPoint(x + thickness / 2, 1.1), 0.26, "c")
    x += thickness + 2.2
depth = max(b.height() for b in blocks.values())
picture.scale_bar(0, -depth - 0.6, 2)
picture.legend(0, -depth - 1.2, 3, 2.2)
picture.save(f"{prefix}_periphery.png", 56)
