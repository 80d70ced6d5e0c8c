import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(kit, "python"))
sys.path.insert(0, os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
# the import registers the SG13_dev library
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    output, name, *pairs = sys.argv[1:]
    parameters = dict(pair.split("=", 1) for pair in pairs)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    variant = layout.create_cell(name, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"no PCell {name} in SG13_dev")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(output)


if __name__ == "__main__":
    main()
