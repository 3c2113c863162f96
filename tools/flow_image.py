# ============================================================================
# flow_image.py    PNG of the routed calibration logic
# ============================================================================
# Run as: klayout -zz -r tools/flow_image.py -rd gds=GDS -rd out=PNG
import pya

SIZE = 640

# GDS layer, colour and dither pattern, top layer first
LAYERS = [
    ("50/0", 0xffa040, 5),     # M5
    ("40/0", 0x40c040, 5),     # M4
    ("30/0", 0xe04040, 5),     # M3
    ("20/0", 0x4080ff, 5),     # M2
    ("19/0", 0x505050, 1),     # M1
    ("235/0", 0xffffff, 1),    # boundary
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for source, color, pattern in LAYERS:
    layer = pya.LayerProperties()
    layer.source = source
    layer.fill_color = color
    layer.frame_color = color
    layer.dither_pattern = pattern
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image(out, SIZE, SIZE)
