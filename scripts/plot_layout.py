#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py: writes the generated PNG of a layout's top cell
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
MARGIN = 0.03
LAYERS = {
    (64, 20): 'nwell',
    (65, 20): 'diff',
    (65, 44): 'tap',
    (66, 20): 'poly',
    (66, 44): 'licon',
    (67, 20): 'li1',
    (67, 44): 'mcon',
    (68, 20): 'met1',
    (68, 44): 'via',
    (69, 20): 'met2',
    (69, 44): 'via2',
    (70, 20): 'met3',
    (70, 44): 'via3',
    (71, 20): 'met4',
}


def fail(message):
    sys.exit('plot_layout: %s' % message)


if len(sys.argv) != 3:
    fail('usage: plot_layout.py LAYOUT.gds PICTURE.png')
gds     = pathlib.Path(sys.argv[1])
picture = pathlib.Path(sys.argv[2])
if not gds.is_file():
    fail('%s is missing' % gds)
if 'PDK_ROOT' not in os.environ:
    fail('PDK_ROOT is not set')
colours = pathlib.Path(os.environ['PDK_ROOT']) / 'sky130A/libs.tech/klayout/tech/sky130A.lyp'
if not colours.is_file():
    fail('%s is missing' % colours)

# ---------------------------------------------------------------------------
# View of the top cell
# ---------------------------------------------------------------------------

view = lay.LayoutView()
view.set_config('background-color', '#000000')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
index  = view.load_layout(str(gds), True)
layout = view.cellview(index).layout()
tops   = layout.top_cells()
if len(tops) != 1:
    fail('%s has %d top cells' % (gds, len(tops)))
view.cellview(index).cell = tops[0]
view.load_layer_props(str(colours))

shown = set()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in LAYERS and key not in shown
    if properties.visible:
        shown.add(key)
    view.set_layer_properties(layer, properties)
    layer.next()
missing = [LAYERS[key] for key in LAYERS if key not in shown]
if missing:
    fail('the kit colours lack %s' % ' '.join(missing))

# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------

view.max_hier()
box = tops[0].dbbox()
if box.empty():
    fail('%s is empty' % tops[0].name)
box = box.enlarged(MARGIN * box.width(), MARGIN * box.width())
height = max(1, round(WIDTH * box.height() / box.width()))
picture.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(picture), WIDTH, height, 0, 1, 0, box, False)
print('plot_layout: wrote %s, %d x %d px, %d bytes'
      % (picture, WIDTH, height, picture.stat().st_size))
