import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Bounding boxes of a few PCells of the sizes used in circuit/, from which python/ftmeas/area.py
# takes the margins that a PCell adds to its device body.
CELLS = [
    ("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    ("nmos", {"w": "1.5u", "l": "0.13u", "ng": "1"}),
    ("nmos", {"w": "3u", "l": "1u", "ng": "1"}),
    ("nmos", {"w": "4u", "l": "15u", "ng": "1"}),
    ("nmos", {"w": "2u", "l": "90u", "ng": "1"}),
    ("pmos", {"w": "0.3u", "l": "40u", "ng": "1"}),
    ("pmos", {"w": "1u", "l": "12.5u", "ng": "1"}),
    ("pmos", {"w": "6u", "l": "2u", "ng": "1"}),
    ("pmos", {"w": "4u", "l": "2u", "ng": "2"}),
    ("pmos", {"w": "8u", "l": "2u", "ng": "2"}),
    ("pmos", {"w": "12u", "l": "2u", "ng": "6"}),
    ("rppd", {"w": "0.5u", "l": "100u"}),
    ("rppd", {"w": "2u", "l": "12.63u"}),
    ("rhigh", {"w": "1u", "l": "1.8u"}),
    ("cmim", {"w": "10u", "l": "5u"}),
    ("cmim", {"w": "25u", "l": "25u"}),
]

layout = pya.Layout()
layout.dbu = 0.001
for name, params in CELLS:
    box = layout.create_cell(name, "SG13_dev", params).dbbox()
    sizes = " ".join(f"{key}={value}" for key, value in params.items())
    print(f"{name} {sizes}: {box.width():.3f} x {box.height():.3f} um")
