import os
import sys

import pya

KLAYOUT_PYTHON = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, 'pycell4klayout-api', 'source', 'python')]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)


def main():
    name, cell_name, out = sys.argv[1:4]
    params = dict(arg.split('=', 1) for arg in sys.argv[4:])
    layout = pya.Layout()
    layout.technology_name = 'sg13g2'
    layout.dbu = 0.001
    device = layout.create_cell(name, 'SG13_dev', params)
    if device is None:
        sys.exit(f'pcell: no {name} in SG13_dev')
    top = layout.create_cell(cell_name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)

    # PCell labels are kept out of the assembled layout, so that only the core's ports name nets
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    layout.write(out)


if __name__ == '__main__':
    main()
