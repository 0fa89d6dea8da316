# ============================================================================
# macro_png.py    PNG views of the assembled macro
# ============================================================================
# usage: $PYTHON_EXE doc/plots/macro_png.py GDS PREFIX
# writes PREFIX.png (whole macro) and PREFIX_corner.png (decoder, drivers
# and the first columns where they meet)

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, prefix = sys.argv[1:3]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

SHOWN = [
    ("nwell", 64, 20), ("diff", 65, 20), ("tap", 65, 44), ("poly", 66, 20),
    ("li1", 67, 20), ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20),
    ("via2", 69, 44), ("met3", 70, 20), ("via3", 70, 44), ("met4", 71, 20),
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]
NOTES = (255, 0)

source = db.Layout()
source.read(gds)
macro = source.cell("macro")
if macro is None:
    sys.exit(f"{gds} has no cell macro")

# ----------------------------------------------------------------------------
# Picture layout
# ----------------------------------------------------------------------------


class Picture:
    def __init__(self, box, shown):
        self.layout = db.Layout()
        self.layout.dbu = source.dbu
        self.cell = self.layout.create_cell("picture")
        self.layers = {(l, d): self.layout.layer(l, d) for _, l, d in SHOWN}
        self.notes = self.layout.layer(*NOTES)
        self.extent = db.DBox(box)
        clip = db.Region(box.to_itype(source.dbu))
        for (l, d), index in self.layers.items():
            layer = source.find_layer(l, d)
            if layer is None or (l, d) not in shown:
                continue
            region = db.Region(macro.begin_shapes_rec_touching(layer, box)) & clip
            self.cell.shapes(index).insert(region)

    def note(self, string, x, y, size, align="l", angle=0):
        text = db.DText(string, db.DTrans(angle // 90, False, x, y))
        text.size = size
        text.font = 2
        text.halign = {"l": 0, "c": 1, "r": 2}[align]
        text.valign = 1
        self.cell.shapes(self.notes).insert(text)
        length = len(string) * size * 0.75
        if angle == 90:
            self.extent += db.DBox(x - size, y - length, x + size, y + length)
        else:
            self.extent += db.DBox(x - length, y - size, x + length, y + size)

    def outline(self, box, name, size):
        for edge in (db.DBox(box.left, box.bottom, box.right, box.bottom + 0.08),
                     db.DBox(box.left, box.top - 0.08, box.right, box.top),
                     db.DBox(box.left, box.bottom, box.left + 0.08, box.top),
                     db.DBox(box.right - 0.08, box.bottom, box.right, box.top)):
            self.cell.shapes(self.notes).insert(edge)
        self.note(name, box.center().x, box.top + size, size, "c")

    def pins(self, box, size):
        """Pin names outside the box: left-edge pins to the left, the rest
        turned, below it."""
        for l, d in LABELS:
            layer = source.find_layer(l, d)
            if layer is None:
                continue
            for shape in macro.shapes(layer).each():
                text = shape.dtext if shape.is_text() else None
                if text is None or not box.contains(db.DPoint(text.x, text.y)):
                    continue
                if text.x - whole.left < 0.5:
                    self.note(text.string, box.left - size / 2, text.y, size, "r")
                else:
                    self.note(text.string, text.x, box.bottom - size / 2, size, "r", 90)

    def legend(self, x, y, size, shown):
        side = size * 1.4
        n = 0
        for name, l, d in SHOWN:
            if (l, d) not in shown:
                continue
            sx = x + (n % 6) * size * 8
            sy = y - (n // 6) * side * 1.6
            self.cell.shapes(self.layers[(l, d)]).insert(db.DBox(sx, sy - side / 2, sx + side, sy + side / 2))
            self.note(name, sx + side * 1.3, sy, size)
            n += 1

    def scale_bar(self, x, y, length, size):
        self.cell.shapes(self.notes).insert(db.DBox(x, y, x + length, y + size / 4))
        self.note(f"{length:g} um", x + length / 2, y + size, size, "c")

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
            view.set_layer_properties(it, props)
            it.next()
        notes = lay.LayerPropertiesNode()
        notes.source = f"{NOTES[0]}/{NOTES[1]}"
        notes.frame_color = 0xffffff
        notes.fill_color = 0xffffff
        view.insert_layer(view.end_layers(), notes)
        view.select_cell(self.cell.cell_index(), 0)
        view.max_hier()
        box = self.extent.enlarged(1, 1)
        view.zoom_box(box)
        view.save_image(png, round(box.width() * pixels_per_um), round(box.height() * pixels_per_um))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

blocks = [(inst.cell.name, inst.dbbox()) for inst in macro.each_inst()]
columns = sorted((box for name, box in blocks if name == "column"), key=lambda box: box.left)
whole = macro.dbbox()

# ----------------------------------------------------------------------------
# Whole macro: devices and the lower metals are too fine at this scale, so
# met1 and up are shown with the wells
# ----------------------------------------------------------------------------

shown = {(64, 20), (68, 20), (69, 20), (70, 20), (70, 44), (71, 20)}
picture = Picture(whole, shown)
for name, box in blocks:
    if name != "column":
        picture.outline(box, name, 0.9)
for n in (0, len(columns) - 1):
    picture.outline(columns[n], f"column {n}", 0.9)
picture.pins(whole, 0.6)
picture.scale_bar(whole.left, whole.bottom - 6, 10, 0.9)
picture.legend(whole.left + 13, whole.bottom - 6, 0.9, shown)
picture.save(f"{prefix}.png", 14)

# ----------------------------------------------------------------------------
# Corner where the decoder, the drivers and column 0 meet
# ----------------------------------------------------------------------------

corner = db.DBox(whole.left, -6, columns[2].right, 9)
shown = {(l, d) for _, l, d in SHOWN}
picture = Picture(corner, shown)
picture.pins(corner, 0.25)
picture.scale_bar(corner.left, corner.bottom - 1, 2, 0.3)
picture.legend(corner.left + 3, corner.bottom - 1, 0.3, shown)
picture.save(f"{prefix}_corner.png", 40)
