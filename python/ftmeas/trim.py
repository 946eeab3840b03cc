"""Trim-bench figures from the trip points that benches/trim.sp prints."""
import math
import re
import sys
from pathlib import Path

TRIP = re.compile(r"^trip sel=(\d+) code=(-?\d+) up=(\S+) down=(\S+)\s*$")
KICK = re.compile(r"^kick case=(\w+) flips=(\S+)\s*$")
HEADROOM = re.compile(r"^headroom sel=(\d+) pair_a=(\S+) pair_b=(\S+) fold=(\S+) mirror=(\S+)\s*$")
CARRY_CODES = (0, 1, 2, 3, 4, 7, 8, 15)


class TripError(ValueError):
    pass


def parse(lines):
    trips = {}
    kicks = {}
    headroom = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("trip "):
            match = TRIP.match(text)
            if not match:
                raise TripError(f"line {number}: cannot read trip record: {text!r}")
            sel, code = int(match[1]), int(match[2])
            try:
                up, down = float(match[3]), float(match[4])
            except ValueError:
                raise TripError(f"line {number}: trip point is not a number: {text!r}")
            if (sel, code) in trips:
                raise TripError(f"line {number}: sel {sel} code {code} given twice")
            trips[(sel, code)] = (up, down)
        elif text.startswith("kick "):
            match = KICK.match(text)
            if not match:
                raise TripError(f"line {number}: cannot read kick record: {text!r}")
            try:
                flips = int(float(match[2]))
            except ValueError:
                raise TripError(f"line {number}: kick count is not a number: {text!r}")
            kicks[match[1]] = flips
        elif text.startswith("headroom "):
            match = HEADROOM.match(text)
            if not match:
                raise TripError(f"line {number}: cannot read headroom record: {text!r}")
            try:
                values = tuple(float(match[index]) for index in range(2, 6))
            except ValueError:
                raise TripError(f"line {number}: headroom is not a number: {text!r}")
            if not all(math.isfinite(value) for value in values):
                raise TripError(f"line {number}: headroom is not a number: {text!r}")
            headroom[int(match[1])] = values
    return trips, kicks, headroom


def figures(trips, kicks, headroom):
    """Worst-case trim figures in mV over every sel; raises on a missing code."""
    sels = sorted({sel for sel, _ in trips})
    if not sels:
        raise TripError("no trip records")
    if not kicks:
        raise TripError("no kick records")
    codes = sorted({c for c in CARRY_CODES} | {-c for c in CARRY_CODES})
    ranges_pos, ranges_neg, steps, hysteresis = [], [], [], []
    pair, cascode = [], []
    for sel in sels:
        if sel not in headroom:
            raise TripError(f"sel {sel}: no headroom record")
        pair_a, pair_b, fold, mirror = headroom[sel]
        pair.extend((pair_a, pair_b))
        cascode.extend((fold, mirror))
        missing = [c for c in codes if (sel, c) not in trips]
        if missing:
            raise TripError(f"sel {sel}: no trip point at codes {missing}")
        centre = {c: 0.5 * (trips[(sel, c)][0] + trips[(sel, c)][1]) for c in codes}
        ranges_pos.append(centre[15] - centre[0])
        ranges_neg.append(centre[0] - centre[-15])
        single = [centre[c + 1] - centre[c] for c in codes if c + 1 in centre]
        steps.extend(single)
        near_zero = 0.5 * (centre[1] - centre[-1])
        if near_zero <= 0:
            raise TripError(f"sel {sel}: trim moves the trip point the wrong way")
        up, down = trips[(sel, 0)]
        hysteresis.append((up - down) / near_zero)
    worst_hysteresis = max(hysteresis, key=lambda h: abs(h - 1.0))
    return {
        "range_pos_mv": 1e3 * min(ranges_pos),
        "range_neg_mv": 1e3 * min(ranges_neg),
        "step_max_mv": 1e3 * max(steps),
        "step_min_mv": 1e3 * min(steps),
        "hysteresis_steps": worst_hysteresis,
        "kick_flips": sum(kicks.values()),
        "pair_vsd_min_mv": 1e3 * min(pair),
        "cascode_vds_min_mv": 1e3 * min(cascode),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: trim.py RUN_LOG", file=sys.stderr)
        return 2
    path = Path(argv[1])
    if not path.is_file():
        print(f"trim.py: no file {path}", file=sys.stderr)
        return 1
    try:
        result = figures(*parse(path.read_text().splitlines()))
    except TripError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
