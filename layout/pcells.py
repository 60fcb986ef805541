import json
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes preprocessed modules into the temporary folder, so each run gets its
# own folder to keep parallel runs apart.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells_", dir=os.path.dirname(os.path.abspath(sys.argv[1])))
KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    out, variants = sys.argv[1], json.loads(sys.argv[2])
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("devices")
    for name, (pcell, params) in variants.items():
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            sys.exit(f"pcells: the kit has no PCell {pcell}")
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        top.insert(pya.CellInstArray(holder.cell_index(), pya.Trans()))
    layout.write(out)
    shutil.rmtree(tempfile.tempdir)


if __name__ == "__main__":
    main()
