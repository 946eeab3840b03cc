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

from ftmeas import model, records, sweep

ROOT = model.ROOT
CORNERS = ("typical", "slow_cold", "fast_hot")
MAIN_CONFIG = "signoff/fieldtrim.toml"
# ss_hot is a crossing corner of the sweep, fitted for the comparison with it only.
CONFIGS = {"ss_hot": "crossings/fieldtrim_crossings.toml"}
SAMPLES = 30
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
def offsets_from_logs(folder, corner="typical"):
    """offset_mv of every sample log of one corner under a signoff run folder of the offset bench."""
    values = []
    for log in sorted(Path(folder).glob(f"**/{corner}_sample_*/run.log")):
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
        subprocess.run(["signoff", "sim", CONFIGS.get(corner, MAIN_CONFIG), "model", "--corner", corner,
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


def batch_deck(draws, parameters, header, own_offset=False):
    powerdown, offsets = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, draw in enumerate(draws):
        start = index * PERIOD
        powerdown += [(start + 2e-9, "{vdd}"), (start + RELEASE, "{vdd}"), (start + RELEASE + 2e-9, 0.0),
                      (start + PERIOD, 0.0)]
        offsets += [(start + 1e-6, offsets[-1][1]), (start + 1.1e-6, draw)]
    powerdown[0] = (0.0, "{vdd}")
    card = parameters if own_offset else dict(parameters, offset=0.0)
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


def run_batch(folder, draws, parameters, header, supply, own_offset=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {model.MODEL_OSDI}\n")
    (folder / "batch.sp").write_text(batch_deck(draws, parameters, header, own_offset))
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


# COMPARISON WITH THE SWEEP
def compare_sweep(points, codes, parameters):
    """Each sweep point (offset, transistor code, residual, signed centre in mV) beside the model's
    code there, its own residual from the fitted law, and the reason that the codes differ."""
    rows = []
    for (offset, code, residual, centre), model_code in zip(points, codes):
        unrounded = ideal_codes([parameters["offset"] + offset], parameters)[0]
        model_centre_mv = 1e3 * (parameters["offset"] + offset + trim_shift(model_code, parameters))
        rows.append({"offset": offset, "code": code, "residual_mv": residual, "model_code": model_code,
                     "model_residual_mv": abs(model_centre_mv), "unrounded": unrounded,
                     "cause": difference_cause(offset, code, centre, model_code, unrounded, parameters)})
    return rows


def difference_cause(offset, code, centre_mv, model_code, unrounded, parameters):
    """Why the model's code and the transistors' differ at one sweep point, or None when they agree.
    The transistors' own code-0 centre follows from their band centre after trim at their code."""
    if code == model_code:
        return None
    if abs(centre_mv) > LIMIT_MV:
        return (f"the transistors miss the residual limit here ({abs(centre_mv):.3f} mV at code {code}), "
                "so their code is not the one the law asks for")
    transistor_zero = 1e-3 * centre_mv - trim_shift(code, parameters) - offset
    boundary = abs(abs(unrounded) - math.floor(abs(unrounded)) - 0.5)
    return (f"the model's unrounded code is {unrounded:+.2f}, {boundary:.2f} code from its rounding "
            f"boundary, and its code-0 centre lies {1e3 * (parameters['offset'] - transistor_zero):+.3f} mV "
            "from the transistors', as their residual here and the fitted step imply")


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


def write_record(path, picture, results, comparisons, uncompared, sweep_commit, count, seed, workers,
                 commit, cpu):
    lines = [
        "Residual offset over drawn offsets",
        "==================================",
        "",
        f"Generated by ``make montecarlo`` (python/ftmeas/montecarlo.py) at commit {commit}. Do not",
        "edit by hand.",
        "",
        f"We drew {count} offsets before trim at each corner from a normal distribution with the mean",
        "and sigma of that corner's own mismatch draws of the offset bench (table below), from one",
        f"set of {count} standard normal numbers (seed {seed}). They ran through the Verilog-A model with",
        "that corner's fit from the model bench and through the co-simulated calibration logic, 100",
        "wake-ups to an ngspice run. The model's own offset is set to zero and each draw is injected",
        "between the tap and the inn input. The residual of a draw is its band centre after trim from",
        "the fitted linear law at the code the logic chose (draw plus step_p times a positive code, or",
        "minus step_n times a negative one). These are model figures, not transistor figures.",
        "",
        "The model leaves out the start of the bias after the release of pd (it decides on settled",
        "levels from the first clock edge), the mismatch of the trim units and of the step bias (its",
        "law is linear with one step a side), noise, and any change of the offset with the code other",
        "than the fitted steps. A draw that the transistors would calibrate wrongly for one of these",
        "reasons does not show here. The comparison with the sweep below shows where the two differ",
        "on the nominal draw.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Offset draws",
        "     - Mean (mV)",
        "     - Sigma (mV)",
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
            f"     - {result['samples']}",
            f"     - {result['mean']:.3f}",
            f"     - {result['sigma']:.3f}",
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
    lines += ["", "Model against the transistors at the sweep's points", "---------------------------------------------------", "",
              f"Each point of the injected-offset sweep (``make sweep`` at commit {sweep_commit}, nominal",
              "draw) ran again through the model fitted at the same corner, with the model's own fitted",
              "offset kept and the sweep's offset injected. The transistor code and residual are the",
              "sweep's.", ""]
    for corner, rows in comparisons.items():
        body = [[f"{1e3 * row['offset']:.3f}", str(row["code"]), str(row["model_code"]),
                 f"{row['unrounded']:+.2f}", f"{row['residual_mv']:.3f}", f"{row['model_residual_mv']:.3f}"]
                for row in rows]
        lines += [f"{corner}:", "", records.rst_table(
            ["Injected (mV)", "Transistor code", "Model code", "Model unrounded", "Transistor residual (mV)",
             "Model residual (mV)"], body), ""]
        differing = [row for row in rows if row["cause"] is not None]
        if differing:
            lines += [f"At {corner} the codes differ at {len(differing)} of {len(rows)} points:", ""]
            lines += [f"- {1e3 * row['offset']:.3f} mV: transistors {row['code']}, model {row['model_code']}; "
                      f"{row['cause']}." for row in differing]
        else:
            lines.append(f"At {corner} the codes agree at every one of the {len(rows)} points.")
        lines.append("")
    if uncompared:
        lines += [f"The sweep's points at {', '.join(uncompared)} have no model fit and are not compared.", ""]
    lines += [f"The run used {workers} parallel ngspice runs at most and {cpu:.0f} s of ngspice CPU time in all,",
              "apart from the offset and model benches.", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--offsets", help="signoff out folder of the offset bench with 30 samples at each corner")
    parser.add_argument("--sweep", default=str(sweep.OUT / sweep.POINTS), help="points.csv of make sweep")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    full = args.draws == 2000 and corners == list(CORNERS)
    work = ROOT / "build" / "montecarlo"
    work.mkdir(parents=True, exist_ok=True)
    # Taken before the record and its picture are written, which would mark the tree as changed.
    commit = git_commit()
    points, sweep_commit = sweep.read_points(args.sweep)
    points = {corner: sorted(found) for corner, found in points.items()}

    # OFFSET DISTRIBUTION OF EACH CORNER
    offsets_run = Path(args.offsets) if args.offsets else work / "offset"
    distributions = {}
    for corner in corners:
        if not args.offsets and not list(offsets_run.glob(f"**/{corner}_sample_*/run.log")):
            subprocess.run(["signoff", "sim", MAIN_CONFIG, "offset", "--corner", corner, "--samples",
                            str(SAMPLES), "-j", str(args.workers), "--out", str(offsets_run / corner)],
                           cwd=ROOT, check=True)
        measured = offsets_from_logs(offsets_run, corner)
        distributions[corner] = (len(measured), *offset_distribution(measured))
    normal = np.random.default_rng(args.seed).normal(0.0, 1.0, args.draws)

    # BATCHES AT EVERY CORNER, AND THE SWEEP'S POINTS
    compared = [corner for corner in points if corner in CORNERS or corner in CONFIGS]
    fits = {corner: ensure_fit(corner, work) for corner in dict.fromkeys([*corners, *compared])}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs, sweep_jobs = {}, {}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for corner in corners:
            parameters = read_fit(fits[corner][0])
            header = fits[corner][1]
            _, mean, sigma = distributions[corner]
            draws = 1e-3 * (mean + sigma * normal)
            for first in range(0, args.draws, BATCH):
                folder = work / corner / f"batch_{first:04d}"
                jobs[(corner, first)] = (parameters, draws, pool.submit(
                    run_batch, folder, draws[first:first + BATCH], parameters, header, supply_of(header)))
        for corner in compared:
            parameters = read_fit(fits[corner][0])
            header = fits[corner][1]
            offsets = [offset for offset, *_ in points[corner]]
            sweep_jobs[corner] = (parameters, pool.submit(run_batch, work / corner / "sweep", offsets, parameters,
                                                          header, supply_of(header), True))
    results = {}
    for corner in corners:
        codes = []
        for first in range(0, args.draws, BATCH):
            parameters, draws, job = jobs[(corner, first)]
            codes += job.result()
        residual_mv = 1e3 * residuals(draws, codes, parameters)
        off_ideal = np.abs(np.array(codes) - ideal_codes(draws, parameters))
        count, mean, sigma = distributions[corner]
        results[corner] = {"parameters": parameters, "codes": codes, "draws_mv": 1e3 * draws,
                           "residual_mv": residual_mv, "summary": summary(residual_mv),
                           "off_ideal": float(off_ideal.max()), "samples": count, "mean": mean, "sigma": sigma,
                           "delay_small_ns": 1e9 * small_overdrive_delay(parameters)}
    comparisons = {corner: compare_sweep(points[corner], job.result(), parameters)
                   for corner, (parameters, job) in sweep_jobs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # RECORD
    target = ROOT / "doc" if full else work
    record, picture = target / "montecarlo.rst", target / "montecarlo.png"
    write_plot(picture, results)
    write_record(record, picture, results, comparisons, sorted(set(points) - set(compared)), sweep_commit,
                 args.draws, args.seed, args.workers, commit, cpu)
    for corner, result in results.items():
        print(corner, result["summary"])
    for corner, rows in comparisons.items():
        print(corner, "sweep points where the codes differ:", sum(row["cause"] is not None for row in rows))
    print(f"wrote {record} and {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
