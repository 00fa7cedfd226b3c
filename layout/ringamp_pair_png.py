# Generates the committed picture doc/ringamp_pair_layout.png from the built GDS (make layout-png)
import os

import klayout.lay as lay

GDS = globals().get('gds', 'build/gds/ringamp_pair.gds')
PNG = globals().get('png', 'doc/ringamp_pair_layout.png')
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (30, 25), (36, 0)}
HATCHED = {(14, 0), (31, 0), (36, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
view.max_hier()

# drawn layers only; solid fills keep the file small
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    source = (properties.source_layer, properties.source_datatype)
    properties.visible = source in SHOWN
    properties.dither_pattern = 1 if source in HATCHED else 0
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config('background-color', '#ffffff')
view.zoom_fit()
view.save_image(PNG, 900, 1200)
print('wrote %s' % PNG)
