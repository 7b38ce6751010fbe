# Layout plot to PNG (KLayout)
import os
import pya

# Read options given as -rd name=value
gds = globals().get("gds", "build/extracted/sgm_ota1.gds")
png = globals().get("png", "doc/sgm_ota1_layout.png")
cellname = globals().get("cell", "")
width = int(globals().get("width", "1100"))
region = globals().get("box", "")
marks = globals().get("marks", "")

# Show wells, diffusion, taps, poly, li and metals only
# Each entry is (name, fill colour, frame colour, dither pattern, transparent). Dither 1 is
# hollow, so metal3, capm and metal4 of the MIM are drawn as outlines.
STYLE = {
    (64, 20): ("nwell", 0xcfe8ff, 0x3070b0, 0, False),
    (65, 20): ("diff", 0x7ccf6a, 0x1e6b22, 0, False),
    (65, 44): ("tap", 0xe39b2e, 0x9a5a00, 0, False),
    (66, 20): ("poly", 0xd62728, 0x8b0000, 4, False),
    (67, 20): ("li1", 0x9edae5, 0x17becf, 0, True),
    (68, 20): ("met1", 0x1f4fbf, 0x1f4fbf, 9, True),
    (69, 20): ("met2", 0xc020c0, 0xc020c0, 5, True),
    (70, 20): ("met3", 0xff7f0e, 0xff7f0e, 1, True),
    (89, 44): ("capm", 0x8c564b, 0x8c564b, 1, True),
    (71, 20): ("met4", 0x7f3fbf, 0x7f3fbf, 1, True),
    (68, 5): ("met1 label", 0x000000, 0x000000, 1, True),
    (68, 16): ("met1 pin", 0x000000, 0x000000, 1, True),
}


# Load the layout with these layers
view = pya.LayoutView()
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
if cellname:
    view.cellview(index).cell = layout.cell(cellname)
else:
    view.cellview(index).cell = layout.top_cell()
view.clear_layers()
order = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20), (68, 5), (68, 16)]
for key in order:
    name, fill, frame, dither, transparent = STYLE[key]
    props = pya.LayerPropertiesNode()
    props.source = f"{key[0]}/{key[1]}@1"
    props.name = name
    props.fill_color = fill
    props.frame_color = frame
    props.dither_pattern = dither
    props.transparent = transparent
    props.width = 2 if dither == 1 else 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()

# Set a plain white view
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "1.0")
view.set_config("text-font", "0")


# Draw the generator's marks: group outlines with names, and dummy gates
cell = view.cellview(index).cell
bbox = cell.dbbox()
if not marks:
    guess = os.path.join("build", "mag", cell.name + ".marks")
    marks = guess if os.path.exists(guess) else ""
if marks:
    view.set_config("ruler-color", "#000000")
    for line in open(marks):
        words = line.split()
        if len(words) < 5:
            continue
        x0, y0, x1, y1 = (float(v) for v in words[:4])
        text = " ".join(words[4:])
        a = pya.Annotation()
        a.style = pya.Annotation.StyleLine
        a.fmt_x = a.fmt_y = ""
        if text == "dummy":
            # Stroke across the dummy gate, labelled D
            xc = (x0 + x1) / 2
            a.p1 = pya.DPoint(xc, y0 + 0.25 * (y1 - y0))
            a.p2 = pya.DPoint(xc, y0 + 0.75 * (y1 - y0))
            a.outline = pya.Annotation.OutlineDiag
            a.fmt = "D"
        else:
            a.p1 = pya.DPoint(x0, y1)
            a.p2 = pya.DPoint(x1, y0)
            a.outline = pya.Annotation.OutlineBox
            a.fmt = text
        view.insert_annotation(a)

# Zoom and save
if region:
    x0, y0, x1, y1 = (float(v) for v in region.split(","))
    bbox = pya.DBox(x0, y0, x1, y1)
view.zoom_box(bbox.enlarged(1.0, 1.0))
height = int(width * (bbox.height() + 2) / (bbox.width() + 2))
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png} ({width}x{height}) from {gds}")
