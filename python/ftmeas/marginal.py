"""Marginal wake-up bench: the code-0 band edges of the chain, then one wake-up with the
calibration logic on each edge and the residual after it."""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ftmeas.model import CPU_SECONDS, FitError, fill, prepare, run_ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "marginal"
WAKES = (1, 2)
# The sense level ramps this far each side of the tap after each calibration (V).
RAMP_SPAN = 5e-3
# Each wake-up's offset lies this share of the band outside a code-0 edge.
EDGE_MARGIN = 0.1
# Wider than the trim range would mean the search found no band (V).
EDGE_LIMIT = 15e-3
# A wake-up without a residual counts as this, far above any limit (mV).
UNREAD_MV = 1000.0
# The deck's residual and the one worked out here from its trips (mV).
AGREEMENT_MV = 1e-3

SEARCH = re.compile(r"^search tap=(\S+) rsense=(\S+)\s*$")
EDGES = re.compile(r"^search fall=(\S+) rise=(\S+)\s*$")
WAKE = re.compile(r"^marginal wake=(\d+) offset=(\S+) done=(\S+) code=(\S+) "
                  r"up=(\S+) down=(\S+) residual=(\S+)\s*$")
UNREAD = re.compile(r"^marginal wake=(\d+) offset=(\S+) done=(\S+) code=(\S+) "
                    r"edges_up=(\S+) edges_down=(\S+) unread\s*$")


class MarginalError(ValueError):
    pass


def number(text, line_number, line):
    try:
        value = float(text)
    except ValueError:
        raise MarginalError(f"line {line_number}: not a number: {line!r}")
    if not math.isfinite(value):
        raise MarginalError(f"line {line_number}: not a finite number: {line!r}")
    return value


# SEARCH
def parse_search(lines):
    """Tap (V), sense resistance (ohm) and the offsets (V) where out falls and rises at code 0."""
    found = {}
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if not text.startswith("search "):
            continue
        match = SEARCH.match(text) or EDGES.match(text)
        if not match:
            raise MarginalError(f"line {line_number}: cannot read search record: {text!r}")
        keys = ("tap", "rsense") if match.re is SEARCH else ("fall", "rise")
        for key, value in zip(keys, match.groups()):
            if key in found:
                raise MarginalError(f"line {line_number}: {key} given twice")
            found[key] = number(value, line_number, text)
    missing = [key for key in ("tap", "rsense", "fall", "rise") if key not in found]
    if missing:
        raise MarginalError(f"search printed no {', '.join(missing)}")
    if found["rsense"] <= 0 or found["tap"] <= 0:
        raise MarginalError(f"tap {found['tap']} V and sense resistor {found['rsense']} ohm must be positive")
    # out falls as the offset rises, so the falling edge lies above the rising one by the band.
    if not -EDGE_LIMIT < found["rise"] < found["fall"] < EDGE_LIMIT:
        raise MarginalError(f"edges fall {found['fall']} V and rise {found['rise']} V are no band")
    return found


def ramp_currents(tap, rsense):
    """Photocurrents (A) that put the sense level RAMP_SPAN below and above the tap."""
    return (tap - RAMP_SPAN) / rsense, (tap + RAMP_SPAN) / rsense


def wake_offsets(fall, rise):
    """Offsets (V) of the two wake-ups: below the rising edge, where out settles high, and above
    the falling edge, where it settles low."""
    margin = EDGE_MARGIN * (fall - rise)
    return rise - margin, fall + margin


# WAKE-UPS
def parse_wakes(lines):
    """Residual (mV) and code of each wake-up; a wake-up without a residual counts as UNREAD_MV."""
    wakes = {}
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if not text.startswith("marginal "):
            continue
        match = WAKE.match(text)
        unread = UNREAD.match(text)
        if not (match or unread):
            raise MarginalError(f"line {line_number}: cannot read wake-up record: {text!r}")
        fields = (match or unread).groups()
        wake = int(fields[0])
        if wake not in WAKES or wake in wakes:
            raise MarginalError(f"line {line_number}: wake-up {wake} unexpected or given twice")
        code = number(fields[3], line_number, text)
        residual = UNREAD_MV
        if match:
            up, down, printed = (number(value, line_number, text) for value in fields[4:7])
            # out rises above the band centre and falls below it.
            if up <= down:
                raise MarginalError(f"line {line_number}: rising trip not above the falling one: {text!r}")
            residual = 1e3 * abs(up + down) / 2
            if abs(residual - 1e3 * printed) > AGREEMENT_MV:
                raise MarginalError(f"line {line_number}: residual does not follow from the trips: {text!r}")
        wakes[wake] = {"offset": number(fields[1], line_number, text), "code": code,
                       "residual_mv": residual}
    missing = [wake for wake in WAKES if wake not in wakes]
    if missing:
        raise MarginalError(f"no record of wake-up {missing}")
    return wakes


def worst(wakes):
    return max(wake["residual_mv"] for wake in wakes.values())


def write_deck(folder, name, values):
    deck = folder / name
    deck.write_text(fill(DECKS / name, values))
    return deck


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"marginal bench: {missing} is not set", file=sys.stderr)
        return 2

    try:
        values = prepare(folder, header, netlist)
        search = parse_search(run_ngspice(write_deck(folder, "search.sp", values), folder))
        low, high = ramp_currents(search["tap"], search["rsense"])
        first, second = wake_offsets(search["fall"], search["rise"])
        values.update({"OFFSET_FIRST": f"{first:.6g}", "OFFSET_SECOND": f"{second:.6g}",
                       "IPD_LOW": f"{low:.6g}", "IPD_HIGH": f"{high:.6g}"})
        wakes = parse_wakes(run_ngspice(write_deck(folder, "wake.sp", values), folder))
    except (MarginalError, FitError, OSError) as problem:
        print(f"marginal bench: {problem}", file=sys.stderr)
        return 1

    print(f"code-0 band: out falls at {search['fall'] * 1e3:.4f} mV and rises at "
          f"{search['rise'] * 1e3:.4f} mV between inn and the tap")
    for wake in WAKES:
        record = wakes[wake]
        print(f"wake-up {wake}: {record['offset'] * 1e3:.4f} mV injected, code {record['code']:.0f}, "
              f"residual {record['residual_mv']:.4f} mV")
    for name, seconds in CPU_SECONDS.items():
        print(f"ngspice CPU time of {name}: {seconds:.1f} s")
    print(f"residual_mv = {worst(wakes):.4f}")
    return 0



if __name__ == "__main__":
    sys.exit(main())
