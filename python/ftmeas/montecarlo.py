"""Residual offset after calibration over drawn offsets, through the fitted model and the logic."""
import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ftmeas import model

ROOT = model.ROOT
CORNERS = ("typical", "slow_cold", "fast_hot")
PERIOD = 56e-6          # one wake-up: 4 us of power-down, then up to 49 us of calibration
RELEASE = 4e-6
READ = 55e-6
BATCH = 100
LIMIT_MV = 1.5
STRETCH_MV = 0.75
OFFSET_FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$")


class RecordError(RuntimeError):
    pass


# PRE-TRIM OFFSETS
def offsets_from_logs(folder):
    """offset_mv of every sample log under a signoff run folder of the offset bench."""
    values = []
    for log in sorted(Path(folder).glob("**/typical_sample_*/run.log")):
        found = [OFFSET_FIGURE.match(line.strip()) for line in log.read_text().splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            raise RecordError(f"{log}: expected one offset_mv line, found {len(found)}")
        values.append(float(found[0][1]))
    return values


def offset_distribution(values):
    """Mean and sample sigma (mV) of the measured pre-trim offsets."""
    values = [float(value) for value in values]
    if len(values) < 3 or not all(math.isfinite(value) for value in values):
        raise RecordError(f"need three or more finite offsets, got {values}")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# FITS
def read_fit(path):
    text = Path(path).read_text().split()
    parameters = {}
    for item in text:
        name, _, value = item.partition("=")
        parameters[name] = float(value)
    needed = {"offset", "step_p", "step_n", "vlin", "feedback", "tau"}
    if set(parameters) != needed:
        raise RecordError(f"{path}: parameters {sorted(parameters)}, not {sorted(needed)}")
    return parameters


def ensure_fit(corner, folder):
    run = folder / f"fit-{corner}"
    fitted = run / "spec" / "model" / corner / "fitted.txt"
    if not fitted.exists():
        subprocess.run(["signoff", "sim", "signoff/fieldtrim.toml", "model", "--corner", corner,
                        "-j", "1", "--out", str(run)], cwd=ROOT, check=True)
    if not fitted.exists():
        raise RecordError(f"the model bench at {corner} wrote no fit")
    return fitted, fitted.parent / "corner_header.spice"


# RESIDUAL
def trim_shift(code, parameters):
    """Band centre shift (V) of the fitted linear law at a signed code."""
    if code >= 0:
        return parameters["step_p"] * code
    return -parameters["step_n"] * (-code)


def residuals(draws, codes, parameters):
    return np.array([draw + trim_shift(code, parameters) for draw, code in zip(draws, codes)])


def ideal_codes(draws, parameters):
    """Real-valued code that would cancel each draw, clamped to the array."""
    ideal = [-draw / (parameters["step_p"] if draw < 0 else parameters["step_n"]) for draw in draws]
    return np.clip(ideal, -model.FULL_CODE, model.FULL_CODE)


def small_overdrive_delay(parameters, share=0.03):
    """Model decision delay (s) at a share of its band beyond the trip point."""
    gain = parameters["feedback"] / parameters["vlin"]
    band = model.band_width(gain) * parameters["vlin"]
    return parameters["tau"] * model.switching_time(gain, share * band / parameters["vlin"],
                                                    points=2000001)


def summary(values_mv):
    magnitude = np.abs(values_mv)
    return {
        "largest": float(magnitude.max()),
        "p50": float(np.percentile(magnitude, 50)),
        "p90": float(np.percentile(magnitude, 90)),
        "p99": float(np.percentile(magnitude, 99)),
        "p999": float(np.percentile(magnitude, 99.9)),
        "above_limit": int(np.sum(magnitude > LIMIT_MV)),
        "above_stretch": int(np.sum(magnitude > STRETCH_MV)),
    }


# BATCH RUNS
def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def batch_deck(draws, parameters, header):
    powerdown, offsets = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, draw in enumerate(draws):
        start = index * PERIOD
        powerdown += [(start + 2e-9, "{vdd}"), (start + RELEASE, "{vdd}"), (start + RELEASE + 2e-9, 0.0),
                      (start + PERIOD, 0.0)]
        offsets += [(start + 1e-6, offsets[-1][1]), (start + 1.1e-6, draw)]
    powerdown[0] = (0.0, "{vdd}")
    card = dict(parameters, offset=0.0)
    values = {
        "HEADER": header,
        "ROOT": ROOT,
        "POWERDOWN": " ".join(f"{time:.9g} {value}" for time, value in powerdown),
        "OFFSETS": pwl(offsets),
        "PARAMETERS": model.model_card(card),
        "STOP": f"{len(draws) * PERIOD:.9g}",
    }
    return model.fill(model.DECKS / "montecarlo.sp", values)


def read_codes(path, count, supply):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 12:
        raise RecordError(f"{path}: unexpected table shape {table.shape}")
    time = table[:, 0]
    columns = [table[:, 2 * k + 1] for k in range(6)]
    codes = []
    for index in range(count):
        at = index * PERIOD + READ
        levels = [np.interp(at, time, column) > supply / 2 for column in columns]
        if not levels[0]:
            raise RecordError(f"{path}: wake-up {index} did not finish")
        bits = levels[1:]
        codes.append(int(bits[0]) + 2 * bits[1] + 4 * bits[2] + 8 * bits[3] - 16 * bits[4])
    return codes


def run_batch(folder, draws, parameters, header, supply):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {model.MODEL_OSDI}\n")
    (folder / "batch.sp").write_text(batch_deck(draws, parameters, header))
    result = subprocess.run(["ngspice", "-b", "batch.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "batch.log").write_text(result.stdout)
    if result.returncode != 0 or not (folder / "codes.txt").exists():
        raise RecordError(f"{folder}: ngspice failed")
    return read_codes(folder / "codes.txt", len(draws), supply)


def supply_of(header):
    match = re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{header}: no vdd parameter")
    return float(match[1])


# RECORD
def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            capture_output=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           text=True, capture_output=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def write_plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(3.2 * len(results), 2.6), sharey=True)
    axes = np.atleast_1d(axes)
    bins = np.linspace(-2.0, 2.0, 81)
    for axis, (corner, result) in zip(axes, results.items()):
        axis.hist(np.clip(result["residual_mv"], -2.0, 2.0), bins=bins, color="0.35")
        for edge in (-LIMIT_MV, LIMIT_MV):
            axis.axvline(edge, color="tab:red", linewidth=0.8)
        for edge in (-STRETCH_MV, STRETCH_MV):
            axis.axvline(edge, color="tab:orange", linewidth=0.8, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("residual (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("draws", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def write_record(path, picture, results, source, mean, sigma, count, seed, workers, commit, cpu):
    lines = [
        "Residual offset over drawn offsets",
        "==================================",
        "",
        f"Generated by ``make montecarlo`` (python/ftmeas/montecarlo.py) at commit {commit}. Do not",
        "edit by hand.",
        "",
        f"We drew {count} offsets before trim from a normal distribution with the mean and sigma of",
        f"{source}, {mean:.3f} mV and {sigma:.3f} mV (seed {seed}). The same draws ran at",
        "every corner through the Verilog-A model with that corner's fit from the model bench and",
        "through the co-simulated calibration logic, 100 wake-ups to an ngspice run. The model's own offset is",
        "set to zero and each draw is injected between the tap and the inn input. The residual of a",
        "draw is its band centre after trim from the fitted linear law at the code the logic chose",
        "(draw plus step_p times a positive code, or minus step_n times a negative one). These are",
        "model figures, not transistor figures.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - step_p (mV)",
        "     - step_n (mV)",
        "     - Largest (mV)",
        "     - 50% (mV)",
        "     - 90% (mV)",
        "     - 99% (mV)",
        "     - 99.9% (mV)",
        f"     - Above {LIMIT_MV} mV",
        f"     - Above {STRETCH_MV} mV",
        "     - Code from ideal",
        "     - Delay at 0.03 band (ns)",
    ]
    for corner, result in results.items():
        stats = result["summary"]
        lines += [
            f"   * - {corner}",
            f"     - {1e3 * result['parameters']['step_p']:.3f}",
            f"     - {1e3 * result['parameters']['step_n']:.3f}",
            f"     - {stats['largest']:.3f}",
            f"     - {stats['p50']:.3f}",
            f"     - {stats['p90']:.3f}",
            f"     - {stats['p99']:.3f}",
            f"     - {stats['p999']:.3f}",
            f"     - {stats['above_limit']}",
            f"     - {stats['above_stretch']}",
            f"     - {result['off_ideal']:.2f}",
            f"     - {result['delay_small_ns']:.0f}",
        ]
    lines += ["", "Percentiles are of the magnitude of the residual. The code from ideal is the largest",
              "distance between the code the logic chose and the draw over the step, and the delay is",
              "the fitted model's own decision delay with 0.03 of its band as overdrive.", ""]
    lines += [f".. image:: {picture.name}", "", "Failing draws", "-------------", ""]
    failing = [(corner, index, result) for corner, result in results.items()
               for index in np.flatnonzero(np.abs(result["residual_mv"]) > LIMIT_MV)]
    if failing:
        lines += [f"Every draw whose residual is above {LIMIT_MV} mV:", "", ".. list-table::",
                  "   :header-rows: 1", "", "   * - Corner", "     - Draw", "     - Offset (mV)",
                  "     - Code", "     - Residual (mV)"]
        for corner, index, result in failing:
            lines += [f"   * - {corner}", f"     - {index}", f"     - {result['draws_mv'][index]:.3f}",
                      f"     - {result['codes'][index]}", f"     - {result['residual_mv'][index]:.3f}"]
    else:
        lines.append(f"No draw has a residual above {LIMIT_MV} mV at any corner.")
    lines += ["", f"The run used {workers} parallel ngspice runs at most and {cpu:.0f} s of ngspice CPU time in all.", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--offsets", help="signoff out folder of the offset bench with 30 samples at typical")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    full = args.draws == 2000 and corners == list(CORNERS)
    work = ROOT / "build" / "montecarlo"
    work.mkdir(parents=True, exist_ok=True)

    # OFFSET DISTRIBUTION
    offsets_run = Path(args.offsets) if args.offsets else work / "offset"
    if not args.offsets and not list(offsets_run.glob("**/typical_sample_*/run.log")):
        subprocess.run(["signoff", "sim", "signoff/fieldtrim.toml", "offset", "--corner", "typical",
                        "--samples", "30", "-j", str(min(args.workers, 2)), "--out", str(offsets_run)],
                       cwd=ROOT, check=True)
    measured = offsets_from_logs(offsets_run)
    mean, sigma = offset_distribution(measured)
    draws_mv = np.random.default_rng(args.seed).normal(mean, sigma, args.draws)
    draws = 1e-3 * draws_mv

    # BATCHES AT EVERY CORNER
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs = {}
    fits = {corner: ensure_fit(corner, work) for corner in corners}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for corner in corners:
            parameters = read_fit(fits[corner][0])
            header = fits[corner][1]
            supply = supply_of(header)
            for first in range(0, args.draws, BATCH):
                folder = work / corner / f"batch_{first:04d}"
                jobs[(corner, first)] = (parameters, pool.submit(
                    run_batch, folder, draws[first:first + BATCH], parameters, header, supply))
    results = {}
    for corner in corners:
        codes = []
        for first in range(0, args.draws, BATCH):
            parameters, job = jobs[(corner, first)]
            codes += job.result()
        residual_mv = 1e3 * residuals(draws, codes, parameters)
        off_ideal = np.abs(np.array(codes) - ideal_codes(draws, parameters))
        results[corner] = {"parameters": parameters, "codes": codes, "draws_mv": draws_mv,
                           "residual_mv": residual_mv, "summary": summary(residual_mv),
                           "off_ideal": float(off_ideal.max()),
                           "delay_small_ns": 1e9 * small_overdrive_delay(parameters)}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # RECORD
    target = ROOT / "doc" if full else work
    record, picture = target / "montecarlo.rst", target / "montecarlo.png"
    source = f"the {len(measured)} mismatch draws of the offset bench at typical"
    write_plot(picture, results)
    write_record(record, picture, results, source, mean, sigma, args.draws, args.seed, args.workers,
                 git_commit(), cpu)
    for corner, result in results.items():
        print(corner, result["summary"])
    print(f"wrote {record} and {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
