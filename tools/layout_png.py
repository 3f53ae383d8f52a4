# ------------------------------------------------------------------------------
# layout_png.py  captioned layout plot from a built GDS
# ------------------------------------------------------------------------------

import argparse
import datetime
import os
import subprocess

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1400)
args = parser.parse_args()

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
layer_file = os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ------------------------------------------------------------------------------
# Caption
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.read(args.gds)
top = layout.top_cell()
box = top.dbbox()

built = datetime.datetime.fromtimestamp(os.path.getmtime(args.gds), datetime.timezone.utc)
try:
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                            text=True, check=True).stdout.strip()
except (OSError, subprocess.CalledProcessError):
    commit = "unknown"
caption = "%s  %.1f x %.1f um  from %s, built %s  commit %s" % (
    top.name, box.width(), box.height(), args.gds, built.strftime("%Y-%m-%d %H:%M UTC"), commit)

# The text is drawn as polygons under the cell, since the view renders
# labels at a fixed pixel size
size = box.width() / 90.0
generator = db.TextGenerator.default_generator()
text = generator.text(caption, layout.dbu, size / generator.dheight())
caption_layer = layout.layer(db.LayerInfo(1000, 0))
text.move(int(box.left / layout.dbu), int((box.bottom - 2.0 * size) / layout.dbu))
top.shapes(caption_layer).insert(text)

# ------------------------------------------------------------------------------
# View
# ------------------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(layer_file)

# Wells, implants and markers cover the devices at this scale
hidden = {(64, 20), (64, 5), (64, 16), (64, 59), (122, 16), (93, 44), (94, 20), (95, 20),
          (75, 20), (125, 20), (81, 4), (235, 4), (78, 44)}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

props = lay.LayerPropertiesNode()
props.source = "1000/0"
props.fill_color = 0x000000
props.frame_color = 0x000000
props.dither_pattern = 0
view.insert_layer(view.end_layers(), props)

view.max_hier()
area = db.DBox(box.left, box.bottom - 3.0 * size, box.right, box.top).enlarged(size, size)
height = int(args.width * area.height() / area.width())
view.save_image_with_options(args.png, args.width, height, 0, 0, 0, area, False)
print(caption)
