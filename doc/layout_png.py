# Writes doc/knit_core_layout.png, the picture of the drawn core, from build/layout/knit_core.gds.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2' / 'libs.tech' / 'klayout' / 'tech' / 'sg13g2.lyp'

# MIM vias and markers are left out so that devices and wiring stay readable
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (128, 0), (111, 0), (28, 0), (129, 0)}


def main():
    gds = ROOT / 'build' / 'layout' / 'knit_core.gds'
    out = ROOT / 'doc' / 'knit_core_layout.png'
    if not gds.exists():
        sys.exit(f'layout_png: {gds} is missing (make layout)')
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.add_missing_layers()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 700, 700)
    print(f'layout_png: wrote {out}')


if __name__ == '__main__':
    main()
