# ---------------------------------------------------------------------------
# npn_cells.py   multi-emitter npn13G2 cells from the kit's PyCell
# ---------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers the SG13_dev library

PITCH = 1.85               # um between the PyCell's emitters
COUNTS = range(1, 11)      # every Nx that the PyCell accepts


# Each cell is flattened and named npn13G2_<Nx>, with its origin halfway
# between the outer emitters, so that a mirrored copy lands on the image.
# Magic reads these cells with 'gds readonly true' and keeps their layers.
def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    for count in COUNTS:
        device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
        cell = layout.create_cell(f"npn13G2_{count}")
        shift = pya.DTrans(pya.DVector(-(count - 1) * PITCH / 2, 0))
        cell.insert(pya.DCellInstArray(device.cell_index(), shift))
        cell.flatten(True)
    layout.cleanup()
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


if __name__ == "__main__":
    main(sys.argv[1])
