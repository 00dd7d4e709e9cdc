# Layout plot of one cell, or of several side by side
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bq_ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/bq_ota_layout.png"
window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) > 6 else None

# Show the drawing layers in fixed colours
layers = {
    (64, 20): ("nwell", 0x80c080),
    (65, 20): ("diff", 0x40a040),
    (65, 44): ("tap", 0x206020),
    (66, 20): ("poly", 0xd04040),
    (67, 20): ("li", 0x8080ff),
    (68, 20): ("met1", 0x4040c0),
    (69, 20): ("met2", 0xc0a000),
    (70, 20): ("met3", 0xb040b0),
    (71, 20): ("met4", 0x20a0a0),
    (89, 44): ("capm", 0xff8000),
}

# Place several cells left to right in one layout, 10 um apart
paths = gds.split(",")
if len(paths) > 1:
    joined = db.Layout()
    top = joined.create_cell("plot")
    x = 0.0
    for path in paths:
        print(f"plot: reading {path}")
        part = db.Layout()
        part.read(path)
        cell = joined.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0
    gds = "build/gds/plot.gds"
    joined.write(gds)

print(f"plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), (name, colour) in layers.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if name in ("nwell", "met3", "met4", "capm") else 2
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
# Size the image to the cell's own aspect ratio
if window:
    box = db.DBox(*window)
else:
    box = view.cellview(0).layout().top_cell().dbbox()
height = 1000
width = max(400, int(round(height * box.width() / box.height())))
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width, height)
print(f"plot: wrote {png}")
