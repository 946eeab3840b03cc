"""Drift-bench figures from the bands, picks and taps that benches/drift.sp prints."""
import re
import sys
from pathlib import Path

BAND = re.compile(
    r"^band sweep=(dc|ramp) temp=(-?\d+) inject=(-?\d+) code=(-?\d+) up=(\S+) down=(\S+)\s*$")
PICK = re.compile(r"^pick temp=(-?\d+) inject=(-?\d+) code=(-?\d+)\s*$")
TAP = re.compile(r"^tap temp=(-?\d+) v=(\S+)\s*$")
COLD, HOT = -40, 95
INJECTIONS = (15, -15)
# The tap follows the rppd, which grows about 2% from -40 C to 95 C.
TAP_RISE_MIN = 1.005
TAP_SPREAD_MAX = 1e-3
# A DC band and a ramp through the same code must agree this closely (V).
SWEEP_AGREEMENT = 0.1e-3


class DriftError(ValueError):
    pass


def number(text, line_number, line):
    try:
        return float(text)
    except ValueError:
        raise DriftError(f"line {line_number}: not a number: {line!r}")


def parse(lines):
    bands = {}
    ramps = {}
    picks = {}
    taps = {}
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("band sweep"):
            match = BAND.match(text)
            if not match:
                raise DriftError(f"line {line_number}: cannot read band record: {text!r}")
            key = (int(match[2]), int(match[3]), int(match[4]))
            up = number(match[5], line_number, text)
            down = number(match[6], line_number, text)
            if up < down:
                raise DriftError(f"line {line_number}: up trip below down trip: {text!r}")
            table = bands if match[1] == "dc" else ramps
            if key in table and abs(centre(table[key]) - 0.5 * (up + down)) > SWEEP_AGREEMENT:
                raise DriftError(f"line {line_number}: band read twice with another centre: {text!r}")
            table[key] = (up, down)
        elif text.startswith("pick temp"):
            match = PICK.match(text)
            if not match:
                raise DriftError(f"line {line_number}: cannot read pick record: {text!r}")
            key = (int(match[1]), int(match[2]))
            if key in picks:
                raise DriftError(f"line {line_number}: pick given twice: {text!r}")
            picks[key] = int(match[3])
        elif text.startswith("tap temp"):
            match = TAP.match(text)
            if not match:
                raise DriftError(f"line {line_number}: cannot read tap record: {text!r}")
            taps.setdefault(int(match[1]), []).append(number(match[2], line_number, text))
    return bands, ramps, picks, taps


def centre(band):
    return 0.5 * (band[0] + band[1])


def step(bands, temp):
    try:
        plus, minus = bands[(temp, 15, 15)], bands[(temp, 15, -15)]
    except KeyError:
        raise DriftError(f"{temp} C: no band at code +15 or -15")
    value = (centre(plus) - centre(minus)) / 30
    if value <= 0:
        raise DriftError(f"{temp} C: trim moves the band the wrong way")
    return value


def check_taps(taps):
    for temp in (COLD, HOT):
        if temp not in taps:
            raise DriftError(f"no tap record at {temp} C")
        values = taps[temp]
        if max(values) - min(values) > TAP_SPREAD_MAX * max(values):
            raise DriftError(f"taps at {temp} C differ: {values}")
    rise = min(taps[HOT]) / max(taps[COLD])
    if rise < TAP_RISE_MIN:
        raise DriftError(f"tap rises only {rise:.4f} times from {COLD} C to {HOT} C, "
                         "so the two ends did not run at their own temperatures")


def check_pick(bands, temp, inject, code, local_step):
    """The picked code must be the measured one nearest zero, and be shown nearest."""
    measured = {c: centre(b) for (t, i, c), b in bands.items() if t == temp and i == inject}
    if code not in measured:
        raise DriftError(f"{temp} C, {inject} mV: no band at the picked code {code}")
    best = min(measured, key=lambda c: abs(measured[c]))
    if abs(measured[best]) < abs(measured[code]):
        raise DriftError(f"{temp} C, {inject} mV: code {best} lies nearer zero than the pick {code}")
    if abs(measured[code]) <= 0.5 * local_step or abs(code) == 15:
        return
    toward = code - 1 if measured[code] > 0 else code + 1
    if toward in measured and abs(measured[toward]) >= abs(measured[code]):
        return
    raise DriftError(f"{temp} C, {inject} mV: code {code} lies {1e3 * measured[code]:.3f} mV from "
                     "zero and no neighbour shows that it is the nearest")


def figures(bands, ramps, picks, taps):
    check_taps(taps)
    steps = {temp: step(bands, temp) for temp in (COLD, HOT)}
    far_centres = []
    for near, far in ((COLD, HOT), (HOT, COLD)):
        for inject in INJECTIONS:
            if (near, inject) not in picks:
                raise DriftError(f"no pick at {near} C with {inject} mV injected")
            code = picks[(near, inject)]
            check_pick(bands, near, inject, code, steps[near])
            key = (far, inject, code)
            if key not in bands:
                raise DriftError(f"no band at {far} C, {inject} mV, code {code}")
            far_centres.append(abs(centre(bands[key])))
    if not ramps:
        raise DriftError("no ramp record")
    for key, ramp in ramps.items():
        if key not in bands:
            raise DriftError(f"ramp at {key} has no DC band beside it")
        if abs(centre(ramp) - centre(bands[key])) > SWEEP_AGREEMENT:
            raise DriftError(f"ramp and DC band at {key} differ by "
                             f"{1e3 * abs(centre(ramp) - centre(bands[key])):.3f} mV")
        far_centres.append(abs(centre(ramp)))
    return {
        "drift_mv": 1e3 * max(far_centres),
        "step_ratio": steps[HOT] / steps[COLD],
        "step_cold_mv": 1e3 * steps[COLD],
        "step_hot_mv": 1e3 * steps[HOT],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: drift.py RUN_LOG", file=sys.stderr)
        return 2
    path = Path(argv[1])
    if not path.is_file():
        print(f"drift.py: no file {path}", file=sys.stderr)
        return 1
    try:
        result = figures(*parse(path.read_text().splitlines()))
    except DriftError as error:
        print(f"drift.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
