"""Fit of the comparator model from the block runs, and the model bench around it."""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
RANGE_DECK = ROOT / "benches" / "range.sp"
MODEL_SOURCE = ROOT / "model" / "ft_comparator.va"
MODEL_OSDI = ROOT / "build" / "model" / "ft_comparator.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FULL_CODE = 15
TEN_MV = 10e-3

# The sign of the transistor calibration alternates between corners.
TRANSISTOR_OFFSET = {"typical": 8e-3, "slow_cold": -8e-3, "fast_hot": 8e-3, "ss_hot": -8e-3}

TRIP = re.compile(r"^trip code=(-?\d+) up=(\S+) down=(\S+)\s*$")
DELAY = re.compile(r"^delay overdrive=(\S+) rise=(\S+) fall=(\S+)\s*$")
UNSETTLED = re.compile(r"^delay overdrive=(\S+) unsettled\s*$")
CALIBRATION = re.compile(r"^calibration wake=(\d+) offset=(\S+) done=(\S+) code=(\S+)\s*$")
# A failed measure keeps its old value, so it voids the run like an error.
FAILURES = re.compile(r"timestep too small|simulation\(s\) aborted|^error|failed!", re.IGNORECASE)


class FitError(ValueError):
    pass


def _number(text, line_number, line):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"line {line_number}: not a number: {line!r}")
    if not math.isfinite(value):
        raise FitError(f"line {line_number}: not a finite number: {line!r}")
    return value


# PARSING
def parse_blocks(lines):
    """Trip points (V, sense minus tap) by code and delays (s) by overdrive (V)."""
    trips = {}
    delays = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("trip "):
            match = TRIP.match(text)
            if not match:
                raise FitError(f"line {number}: cannot read trip record: {text!r}")
            code = int(match[1])
            if code in trips:
                raise FitError(f"line {number}: code {code} given twice")
            trips[code] = (_number(match[2], number, text), _number(match[3], number, text))
        elif text.startswith("delay "):
            match = DELAY.match(text)
            if match:
                overdrive = _number(match[1], number, text)
                rise = _number(match[2], number, text)
                fall = _number(match[3], number, text)
                if rise <= 0 or fall <= 0:
                    raise FitError(f"line {number}: delay is not positive: {text!r}")
                delays[overdrive] = max(rise, fall)
            elif UNSETTLED.match(text):
                raise FitError(f"line {number}: the output did not settle: {text!r}")
            else:
                raise FitError(f"line {number}: cannot read delay record: {text!r}")
    return trips, delays


def parse_calibrations(lines):
    """Codes by injected offset (V); a wake-up that did not finish is an error."""
    codes = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text.startswith("calibration "):
            continue
        match = CALIBRATION.match(text)
        if not match:
            raise FitError(f"line {number}: cannot read calibration record: {text!r}")
        offset = _number(match[2], number, text)
        if _number(match[3], number, text) != 1:
            raise FitError(f"line {number}: done was not high: {text!r}")
        code = _number(match[4], number, text)
        if code != int(code) or abs(code) > FULL_CODE:
            raise FitError(f"line {number}: code outside -15 to +15: {text!r}")
        codes[round(offset * 1e3)] = int(code)
    if not codes:
        raise FitError("no calibration records")
    return codes


# MODEL EQUATIONS
# Lengths are in units of vlin and times in units of tau, with loop gain g = feedback / vlin.
def band_width(gain):
    """Band of the model in units of vlin; it is bistable only for gain above 1."""
    if gain <= 1:
        raise FitError(f"loop gain {gain} gives no hysteresis")
    fold = math.acosh(math.sqrt(gain))
    return 2 * (gain * math.tanh(fold) - fold)


def switching_time(gain, overdrive, points=200001):
    """Time for the state to reach 0 after a step from overdrive below the lower trip point to
    overdrive above the upper one."""
    if overdrive <= 0:
        raise FitError("overdrive must be positive")
    half = band_width(gain) / 2
    start, target = -half - overdrive, half + overdrive
    state = -1.0
    for _ in range(10000):
        state = math.tanh(start + gain * state)
    states = np.linspace(state, 0.0, points)
    rate = np.tanh(target + gain * states) - states
    if np.min(rate) <= 0:
        raise FitError("the state does not reach the other side")
    return float(np.trapezoid(1.0 / rate, states))


def solve_gain(delay_ratio, band, step_overdrive, large_overdrive, low=1.02, high=40.0):
    """Loop gain whose delay ratio (small over large overdrive) matches the transistors'.

    Returns the gain and whether it was clipped to the searched range."""

    def ratio(gain):
        vlin = band / band_width(gain)
        return (switching_time(gain, step_overdrive / vlin)
                / switching_time(gain, large_overdrive / vlin))

    if delay_ratio >= ratio(low):
        return low, True
    if delay_ratio <= ratio(high):
        return high, True
    for _ in range(60):
        middle = math.sqrt(low * high)
        if ratio(middle) > delay_ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), False


# FIT
def fit(trips, delays):
    """Model parameters (V, s) from the band at codes 0, +15, -15 and two delays at code 0."""
    missing = [code for code in (0, FULL_CODE, -FULL_CODE) if code not in trips]
    if missing:
        raise FitError(f"no trip points at codes {missing}")
    centre = {code: 0.5 * (up + down) for code, (up, down) in trips.items()}
    up, down = trips[0]
    band = up - down
    if band <= 0:
        raise FitError(f"no hysteresis at code 0: band {band * 1e3:.4f} mV")
    step_p = (centre[FULL_CODE] - centre[0]) / FULL_CODE
    step_n = (centre[0] - centre[-FULL_CODE]) / FULL_CODE
    if step_p <= 0 or step_n <= 0:
        raise FitError("the trim moves the band centre the wrong way")

    large = [overdrive for overdrive in delays if math.isclose(overdrive, TEN_MV, rel_tol=1e-3)]
    small = [overdrive for overdrive in delays if overdrive not in large]
    if not large or len(small) != 1:
        raise FitError("need the delay at 10 mV and at one other overdrive")
    large_overdrive, small_overdrive = large[0], small[0]
    if small_overdrive >= large_overdrive:
        raise FitError("the one-step overdrive is not below 10 mV")
    ratio = delays[small_overdrive] / delays[large_overdrive]
    gain, clipped = solve_gain(ratio, band, small_overdrive, large_overdrive)
    vlin = band / band_width(gain)
    tau = delays[large_overdrive] / switching_time(gain, large_overdrive / vlin)
    return {
        "offset": centre[0],
        "step_p": step_p,
        "step_n": step_n,
        "vlin": vlin,
        "feedback": gain * vlin,
        "tau": tau,
        "gain_clipped": clipped,
    }


def figures(parameters):
    """What the fitted model predicts: range at +-15 codes, step and band in steps."""
    step = min(parameters["step_p"], parameters["step_n"])
    gain = parameters["feedback"] / parameters["vlin"]
    band = band_width(gain) * parameters["vlin"]
    mean_step = 0.5 * (parameters["step_p"] + parameters["step_n"])
    return {
        "range_mv": 1e3 * FULL_CODE * step,
        "step_mv": 1e3 * step,
        "hysteresis_steps": band / mean_step,
    }


def code_error(model_codes, transistor_codes):
    """Largest |model code - transistor code| over the offsets that both ran."""
    common = sorted(set(model_codes) & set(transistor_codes))
    if not common:
        raise FitError("no offset was calibrated by both the model and the transistors")
    return max(abs(model_codes[offset] - transistor_codes[offset]) for offset in common)


def model_card(parameters):
    names = ("offset", "step_p", "step_n", "vlin", "feedback", "tau")
    return " ".join(f"{name}={parameters[name]:.6e}" for name in names)


# RUNS
def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise FitError(f"{template.name}: unfilled {sorted(set(left))}")
    return text


CPU_SECONDS = {}


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    start = _children_cpu()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    CPU_SECONDS[deck.name] = _children_cpu() - start
    log.write_text(result.stdout)
    lines = result.stdout.splitlines()
    if result.returncode != 0:
        raise FitError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(deck.name, lines)
    return lines


def check_log(name, lines):
    bad = [line for line in lines if FAILURES.search(line.strip())]
    if bad:
        raise FitError(f"{name}: {bad[0].strip()}")


def build_model(folder):
    osdi = MODEL_OSDI
    if not osdi.exists() or osdi.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise FitError(f"{osdi} is missing or older than its source: run make model")
    return osdi


def prepare(folder, header, netlist):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = build_model(folder)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / 'libs.tech/ngspice/osdi' / name}" for name in KIT_OSDI]
    lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    # The harness names the co-simulation library under $ROOT, which only signoff's decks expand.
    harness = (ROOT / "benches" / "logic_harness.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "logic_harness.spice").write_text(harness)
    return {
        "HEADER": header,
        "NETLIST": netlist,
        "STDCELLS": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "ROOT": ROOT,
        "DIR": folder,
    }


def write_deck(folder, name, values):
    deck = folder / name
    deck.write_text(fill(DECKS / name, values))
    return deck


def write_range_deck(folder, values):
    """The range bench's deck with the corner's header, netlist and kit cells, which signoff
    adds to its own decks, included after its title line."""
    lines = RANGE_DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    includes = [f".include {values[key]}" for key in ("HEADER", "NETLIST", "STDCELLS")]
    deck = folder / "range.sp"
    deck.write_text("\n".join([lines[0], *includes, *lines[1:]]) + "\n")
    return deck


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 2
    if corner not in TRANSISTOR_OFFSET:
        print(f"model bench: no transistor offset for corner {corner}", file=sys.stderr)
        return 2

    try:
        values = prepare(folder, header, netlist)
        shutil.copy(header, folder / "corner_header.spice")

        # BLOCK RUNS AND FIT
        # The band at codes 0, +15 and -15 is the range bench's own run, and the delay deck
        # steps the input across that code-0 band.
        trips, _ = parse_blocks(run_ngspice(write_range_deck(folder, values), folder))
        if 0 not in trips:
            raise FitError("range.sp: no trip points at code 0")
        values["UP0"], values["DOWN0"] = (f"{value:.9g}" for value in trips[0])
        _, delays = parse_blocks(run_ngspice(write_deck(folder, "delay.sp", values), folder))
        parameters = fit(trips, delays)
        predicted = figures(parameters)
        card = model_card(parameters)
        (folder / "fitted.txt").write_text(card + "\n")

        # MODEL CALIBRATIONS
        values["PARAMETERS"] = card
        lines = run_ngspice(write_deck(folder, "model_calibrate.sp", values), folder)
        model_codes = parse_calibrations(lines)
        if sorted(model_codes) != [-8, 8]:
            raise FitError(f"model calibrations ran at {sorted(model_codes)} mV, not -8 and +8")

        # TRANSISTOR CALIBRATION
        values["OFFSET"] = f"{TRANSISTOR_OFFSET[corner]:.6g}"
        lines = run_ngspice(write_deck(folder, "calibrate.sp", values), folder)
        transistor_codes = parse_calibrations(lines)
        error = code_error(model_codes, transistor_codes)
    except (FitError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    for code in sorted(trips):
        up, down = trips[code]
        print(f"transistor band at code {code:+d}: {down * 1e3:.4f} mV to {up * 1e3:.4f} mV")
    for overdrive in sorted(delays):
        print(f"transistor delay at {overdrive * 1e3:.4f} mV overdrive: {delays[overdrive] * 1e9:.2f} ns")
    for name in ("offset", "step_p", "step_n", "vlin", "feedback", "tau"):
        print(f"fitted {name}: {parameters[name]:.6e}")
    if parameters["gain_clipped"]:
        print("fitted loop gain is at the end of its search range, so the delay ratio is not matched")
    for offset in sorted(model_codes):
        print(f"model code at {offset:+d} mV: {model_codes[offset]}")
    for offset in sorted(transistor_codes):
        print(f"transistor code at {offset:+d} mV: {transistor_codes[offset]}")
    for name, seconds in CPU_SECONDS.items():
        print(f"ngspice CPU time of {name}: {seconds:.1f} s")
    print(f"ngspice CPU time of the corner: {sum(CPU_SECONDS.values()):.1f} s")
    print(f"code_error = {error}")
    for name, value in predicted.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
