"""Area estimate of the blocks that are not drawn yet, from the device sizes of their schematics."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DRAWN = "ft_core"
ESTIMATED = ("ft_bias", "ft_dac", "ft_sense", "ft_step", "ft_out")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh")
CAPACITORS = ("cap_cmim",)

# PCELL OUTLINES
# What the kit's PCells add to the device body, in um, from the bounding boxes that
# layout/outlines.py prints. A MOS adds a contact strip beside every finger and one more,
# and a pmos adds its n-well enclosure on top.
FINGER_STRIP = 0.37
MOS_MARGIN = {"sg13_lv_nmos": (0.36, 0.0), "sg13_lv_pmos": (0.62, 0.56)}  # across, along the fingers
RESISTOR_MARGIN = (0.4, 1.22)  # width, length
CAPACITOR_MARGIN = (1.2, 1.2)

# The drawn core holds no passive, so these allowances for spacing and wiring are assumed
# and not calibrated.
RESISTOR_PLACEMENT = 1.5
CAPACITOR_PLACEMENT = 1.2

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
SIZE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)$", re.IGNORECASE)


class AreaError(ValueError):
    pass


def micrometres(text, where):
    match = SIZE.match(text)
    if not match:
        raise AreaError(f"{where}: cannot read size {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def logical_lines(text):
    """Netlist lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def devices(text, where="netlist"):
    """Every kit device of one subcircuit as (model, width, length, fingers, count), sizes in um."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        first = words[0][0].upper()
        if words[0].startswith(".") or first == "C":
            # The only plain capacitors are estimated wire loads, which take no area.
            continue
        if first != "X":
            raise AreaError(f"{where}: not a kit device: {line!r}")
        model = [word for word in words[1:] if "=" not in word][-1]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if model not in (*MOS, *RESISTORS, *CAPACITORS):
            raise AreaError(f"{where}: unknown device {model!r} in {line!r}")
        if "w" not in params or "l" not in params:
            raise AreaError(f"{where}: no w or l in {line!r}")
        counts = [params.get(name, "1") for name in ("ng", "m")]
        if not all(count.isdigit() and int(count) >= 1 for count in counts):
            raise AreaError(f"{where}: cannot read ng or m in {line!r}")
        fingers, count = (int(count) for count in counts)
        found.append((model, micrometres(params["w"], where), micrometres(params["l"], where), fingers, count))
    if not found:
        raise AreaError(f"{where}: no device")
    return found


def footprints(found):
    """PCell outline area by kind in um2, passives with their placement allowance."""
    total = {"mos": 0.0, "resistor": 0.0, "capacitor": 0.0}
    for model, width, length, fingers, count in found:
        if model in MOS:
            across, along = MOS_MARGIN[model]
            kind = "mos"
            area = (width / fingers + across) * (fingers * (length + FINGER_STRIP) + FINGER_STRIP + along)
        elif model in RESISTORS:
            kind = "resistor"
            area = (width + RESISTOR_MARGIN[0]) * (length + RESISTOR_MARGIN[1]) * RESISTOR_PLACEMENT
        else:
            kind = "capacitor"
            area = (width + CAPACITOR_MARGIN[0]) * (length + CAPACITOR_MARGIN[1]) * CAPACITOR_PLACEMENT
        total[kind] += count * area
    return total


def mos_factor(core, drawn_area):
    """Drawn area of the core over the sum of its MOS outlines."""
    if core["resistor"] or core["capacitor"]:
        raise AreaError("the drawn core holds passives, so its area does not calibrate the MOS alone")
    if core["mos"] <= 0 or not drawn_area > 0:
        raise AreaError(f"cannot calibrate from a gate area of {core['mos']} um2 of MOS outlines and a drawn area of {drawn_area}")
    return drawn_area / core["mos"]


def estimate(texts, drawn_area):
    """Per-block estimate from {block: subcircuit text}, which must hold the drawn core and every
    estimated block. Returns the MOS factor and {block: (mos, passives, total)} in um2."""
    missing = [block for block in (DRAWN, *ESTIMATED) if block not in texts]
    if missing:
        raise AreaError(f"no netlist for {', '.join(missing)}")
    factor = mos_factor(footprints(devices(texts[DRAWN], DRAWN)), drawn_area)
    blocks = {}
    for block in ESTIMATED:
        parts = footprints(devices(texts[block], block))
        mos = factor * parts["mos"]
        passives = parts["resistor"] + parts["capacitor"]
        blocks[block] = (mos, passives, mos + passives)
    return factor, blocks


def read_circuits(folder):
    texts = {}
    for block in (DRAWN, *ESTIMATED):
        path = Path(folder) / f"{block}.spice"
        if not path.is_file():
            raise AreaError(f"no file {path}")
        texts[block] = path.read_text()
    return texts


def main(argv):
    if len(argv) != 2:
        print("usage: area.py DRAWN_CORE_AREA_UM2", file=sys.stderr)
        return 2
    try:
        factor, blocks = estimate(read_circuits(ROOT / "circuit"), micrometres(argv[1] + "u", "argument"))
    except AreaError as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    print(f"mos_factor = {factor:.4g}")
    for block, (mos, passives, total) in blocks.items():
        print(f"{block} mos={mos:.0f} passives={passives:.0f} total={total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
