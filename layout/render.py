import json
import os

import pya

# LAYERS
MIM = (36, 0)
DEEP_NWELL = (32, 0)
INSTANCE_NAME = 61          # property that Magic gives each placed device
MIM_JOIN = 2.0              # um; units of one pump are 1.2 um apart, pumps at least 4 um

width = int(globals().get("width", "1800"))
zoom_width = int(globals().get("zoom_width", "1800"))
os.makedirs(out, exist_ok=True)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def boxes(layer, join=0.0):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = pya.Region(top.begin_shapes_rec(index)).merged()
    if join:
        grow = int(round(join / 2 / dbu))
        region = region.sized(grow).merged().sized(-grow)
    return [corners(polygon.bbox().to_dtype(dbu)) for polygon in region.each()]


def corners(box):
    return [box.left, box.bottom, box.right, box.top]


# FEATURES
devices = []
for instance in top.each_inst():
    name = instance.property(INSTANCE_NAME)
    if name:
        devices.append({"name": str(name), "box": corners(instance.dbbox())})

features = {
    "cell": top.name,
    "bbox": corners(top.dbbox()),
    "pumps": boxes(MIM, MIM_JOIN),
    "deep_nwells": boxes(DEEP_NWELL),
    "devices": devices,
}

# ZOOM: THE CCR AND THE FIRST LCPp LEVEL
# The switches of both sit in the column between the pumps, from the CCR's NMOS row to the
# top of the first deep n-well.
ccr = [device["box"] for device in devices if device["name"].startswith(("MNC", "MPC"))]
level = [device["box"] for device in devices if device["name"].startswith(("MNP1", "MPP1"))]
chosen = ccr + level
margin = 6.0
zoom = [min(box[0] for box in chosen) - margin, min(box[1] for box in chosen) - margin,
        max(box[2] for box in chosen) + margin, max(box[3] for box in chosen) + margin]
if features["deep_nwells"]:
    lowest = min(features["deep_nwells"], key=lambda box: box[1])
    zoom = [min(zoom[0], lowest[0] - margin), zoom[1],
            max(zoom[2], lowest[2] + margin), max(zoom[3], lowest[3] + margin)]


# IMAGES
def render(name, box, pixels):
    height = max(200, int(round(pixels * (box[3] - box[1]) / (box[2] - box[0]))))
    span = (box[2] - box[0]) * height / pixels
    middle = 0.5 * (box[1] + box[3])
    shown = [box[0], middle - span / 2, box[2], middle + span / 2]
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_box(pya.DBox(*shown))
    view.save_image(os.path.join(out, name + ".png"), pixels, height)
    return shown


features["overview_extent"] = render("overview", features["bbox"], width)
features["zoom_extent"] = render("zoom", zoom, zoom_width)

with open(os.path.join(out, "features.json"), "w") as handle:
    json.dump(features, handle, indent=1)
