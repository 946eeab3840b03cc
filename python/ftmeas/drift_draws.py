"""Runs the drift and own drift benches over ten mismatch draws at typical and writes doc/drift_draws.rst."""
import argparse
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

from ftmeas import drift, records

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "crossings/fieldtrim_crossings.toml"
BENCHES = ("drift", "own_drift")
ROWS = {"drift": "drift_mismatch", "own_drift": "own_drift_mismatch"}
CORNER = "typical"
DRAWS = 10
LIMIT_MV = 1.5
OUT = ROOT / "build/drift_draws"
RECORD = ROOT / "doc/drift_draws.rst"
COLD, HOT = drift.COLD, drift.HOT
# The own drift bench repeats this band of the drift bench, so both must show the same draw.
MATCH = (COLD, 15, 15)
EXTRACTED = "* ft_core, extracted by Magic"
# A figure read from the log and the same figure in values.csv (mV)
PRINTED_AGREEMENT = 1e-3


class DrawError(ValueError):
    pass


def run_folder(sim, bench, sample):
    return Path(sim) / "spec" / bench / f"{CORNER}_sample_{sample}"


def row_values(entries):
    """{(row, sample): value} of the two rows from values.csv entries."""
    found = {}
    for row, where, value, _ in entries:
        if row not in ROWS.values():
            continue
        words = where.split()
        if len(words) != 3 or words[0] != CORNER or words[1] != "sample" or not words[2].isdigit():
            raise DrawError(f"unexpected place {where!r} for {row}")
        found[(row, int(words[2]))] = value
    return found


def has_values(values, row):
    """signoff gives a row no value at all once one of its runs fails."""
    return any(name == row for name, _ in values)


def own_centres(lines):
    """Code-0 band centres at both ends, and the band that repeats the drift bench's, in V."""
    bands, _, _, taps = drift.parse(lines)
    drift.check_taps(taps)
    wanted = {"cold": (COLD, 0, 0), "hot": (HOT, 0, 0), "match": MATCH}
    missing = [f"{temp} C, {inject} mV, code {code}" for temp, inject, code in wanted.values()
               if (temp, inject, code) not in bands]
    if missing:
        raise DrawError(f"no band at {'; '.join(missing)}")
    return {name: drift.centre(bands[key]) for name, key in wanted.items()}


def draw_figures(drift_lines, own_lines):
    """One draw's figures in mV, with the budget of every kept code and the worst of them."""
    bands, ramps, picks, taps = drift.parse(drift_lines)
    result = drift.figures(bands, ramps, picks, taps)
    own = own_centres(own_lines)
    shift = own["match"] - drift.centre(bands[MATCH])
    if abs(shift) > drift.SWEEP_AGREEMENT:
        raise DrawError(f"the repeated band lies {1e3 * shift:.3f} mV from the drift bench's, "
                        "so the two benches did not run the same draw")

    steps = {temp: drift.step(bands, temp) for temp in (COLD, HOT)}
    centres = {COLD: own["cold"], HOT: own["hot"]}
    cases = []
    for near, far in ((COLD, HOT), (HOT, COLD)):
        for inject in drift.INJECTIONS:
            code = picks[(near, inject)]
            cases.append({
                "near": near,
                "inject": inject,
                "code": code,
                "rounding_mv": 1e3 * drift.centre(bands[(near, inject, code)]),
                "own_mv": 1e3 * (centres[far] - centres[near]),
                "ratio_mv": 1e3 * code * (steps[far] - steps[near]),
                "far_mv": 1e3 * drift.centre(bands[(far, inject, code)]),
            })
    for case in cases:
        case["sum_mv"] = case["rounding_mv"] + case["own_mv"] + case["ratio_mv"]

    return {
        "cold_mv": 1e3 * own["cold"],
        "hot_mv": 1e3 * own["hot"],
        "own_mv": 1e3 * (own["hot"] - own["cold"]),
        "step_ratio": result["step_ratio"],
        "drift_mv": result["drift_mv"],
        "kept": {key: picks[key] for key in sorted(picks)},
        "cases": cases,
        "worst": max(cases, key=lambda case: abs(case["far_mv"])),
    }


def read_draw(sim, sample, values):
    """Figures of one draw from its two run logs, held against the rows' values."""
    logs = {bench: run_folder(sim, bench, sample) / "run.log" for bench in BENCHES}
    for bench, path in logs.items():
        if (ROWS[bench], sample) not in values and has_values(values, ROWS[bench]):
            raise DrawError(f"{bench}: no value of {ROWS[bench]} (see {path})")
        if not path.is_file():
            raise DrawError(f"{bench}: no file {path}")
    try:
        found = draw_figures(logs["drift"].read_text().splitlines(), logs["own_drift"].read_text().splitlines())
    except drift.DriftError as error:
        raise DrawError(str(error)) from None
    for key, bench in (("drift_mv", "drift"), ("own_mv", "own_drift")):
        if (ROWS[bench], sample) not in values:
            continue
        value = values[(ROWS[bench], sample)]
        if abs(found[key] - value) > PRINTED_AGREEMENT:
            raise DrawError(f"{bench}: the log gives {found[key]:.4f} mV and values.csv {value:.4f} mV")
    return found


def extracted(sim, samples):
    """True when every run's netlist holds the extracted ft_core."""
    for bench in BENCHES:
        for sample in samples:
            path = run_folder(sim, bench, sample) / "cells.spice"
            if not path.is_file() or EXTRACTED not in path.read_text().splitlines():
                return False
    return True


def summary(results):
    """Largest own drift (mV, draw), step ratio sigma, and the draws that meet the limit."""
    if not results:
        raise DrawError("no draw gave figures")
    largest = max(results, key=lambda sample: abs(results[sample]["own_mv"]))
    ratios = [found["step_ratio"] for found in results.values()]
    return {
        "largest_own_mv": results[largest]["own_mv"],
        "largest_own_draw": largest,
        "ratio_mean": statistics.fmean(ratios),
        "ratio_sigma": statistics.stdev(ratios) if len(ratios) > 1 else None,
        "meeting": sorted(sample for sample, found in results.items() if found["drift_mv"] <= LIMIT_MV),
    }


def signed(value, digits=3):
    return f"{value:+.{digits}f}"


def kept(found, temp):
    return ", ".join(signed(found["kept"][(temp, inject)], 0) for inject in drift.INJECTIONS)


def document(results, failures, commit, core_extracted, draws, workers, cpu_seconds, wall_seconds):
    figures = summary(results)
    per_draw = []
    budget = []
    for sample in sorted(results):
        found = results[sample]
        worst = found["worst"]
        verdict = "" if found["drift_mv"] <= LIMIT_MV else " (not met)"
        per_draw.append([str(sample), signed(found["cold_mv"]), signed(found["hot_mv"]), signed(found["own_mv"]),
                         f"{found['step_ratio']:.4f}", kept(found, COLD), kept(found, HOT),
                         f"{found['drift_mv']:.3f}{verdict}"])
        budget.append([str(sample), f"{worst['near']} C", signed(worst["inject"], 0), signed(worst["code"], 0),
                       signed(worst["rounding_mv"]), signed(worst["own_mv"]), signed(worst["ratio_mv"]),
                       signed(worst["sum_mv"]), signed(worst["far_mv"])])
    core = "the extracted core" if core_extracted else "the core's schematic"
    sigma = "not given for one draw" if figures["ratio_sigma"] is None else f"{figures['ratio_sigma']:.4f}"

    text = [
        "Drift over mismatch draws at typical",
        "====================================",
        "",
        f"Generated by ``make drift-draws`` (python/ftmeas/drift_draws.py) with {core} and the",
        f"other blocks as schematics, on commit {commit}. Do not edit by hand.",
        "",
        f"Draws 1 to {draws} were run at the typical corner (tt, 1.2 V) on two benches of {CONFIG}.",
        "The drift bench keeps a code at one end of the temperature range with +15 mV and with -15 mV",
        "injected and reads that code's band centre at the other end. The largest of these far-end",
        f"centres is the figure of the drift row over mismatch draws, whose limit is {LIMIT_MV} mV. The step",
        "ratio is the step at 95 C over that at -40 C, from codes +15 and -15.",
        "",
        "The own drift bench reads the code-0 band centre of the same draw at -40 C and at 95 C with",
        "nothing injected. Its netlist is the drift bench's, and it repeats that bench's band at code",
        f"+15 with +15 mV injected at -40 C. The two agree within {1e3 * drift.SWEEP_AGREEMENT:.1f} mV "
        "in every draw listed, so both",
        "benches ran the same draw.",
        "",
        "Centres are in mV. Own drift is the centre at 95 C less that at -40 C. Kept codes are given",
        "for +15 mV and for -15 mV injected.",
        "",
        records.rst_table(["Draw", "Centre -40 C", "Centre 95 C", "Own drift", "Step ratio",
                           "Kept at -40 C", "Kept at 95 C", "Row figure (mV)"], per_draw),
        "",
        "Budget of the worst kept code",
        "-----------------------------",
        "",
        "The far-end centre of a kept code is the sum of three terms, each in mV and taken from the",
        "near end toward the far end:",
        "",
        "- Rounding is the kept code's band centre at the near end.",
        "- Own drift is the code-0 centre at the far end less that at the near end.",
        "- The step-ratio term is the step at the far end over that at the near end, less one, times",
        "  the kept code's correction at the near end (the code times the near-end step).",
        "",
        "The table gives, for each draw, the kept code whose far-end centre sets the row's figure.",
        "The sum differs from the far-end centre where the kept code's band drifts otherwise than",
        "the code-0 band. The row's figure can exceed the far-end centre by up to",
        f"{1e3 * drift.SWEEP_AGREEMENT:.1f} mV, because the bench also ramps through the worst code and "
        "keeps the larger reading.",
        "",
        records.rst_table(["Draw", "Near end", "Injected", "Code", "Rounding", "Own drift",
                           "Step-ratio term", "Sum", "Far-end centre"], budget),
        "",
        "Summary",
        "-------",
        "",
        f"- The largest own drift is {signed(figures['largest_own_mv'])} mV, in draw {figures['largest_own_draw']}.",
        f"- The step ratio has a mean of {figures['ratio_mean']:.4f} and a sigma of {sigma} over "
        f"{len(results)} draws.",
        f"- {len(figures['meeting'])} of {len(results)} draws meet {LIMIT_MV} mV.",
        "",
        f"The runs took {cpu_seconds:.0f} s of CPU and {wall_seconds:.0f} s of wall time with {workers} "
        f"simulation{'s' if workers > 1 else ''} at once.",
        "This includes the drift bench's nominal run, which the record does not use.",
        "",
    ]
    text += ["Failed runs:", "", *failures, ""] if failures else ["Every run completed.", ""]
    return "\n".join(text)


def main(argv):
    parser = argparse.ArgumentParser(prog="make drift-draws")
    parser.add_argument("--draws", type=int, default=DRAWS, choices=range(2, DRAWS + 1), metavar="N",
                        help=f"draws 1 to N, 2 to {DRAWS}; fewer than {DRAWS} write the record under build/drift_draws")
    parser.add_argument("--workers", type=int, default=2, help="simulations at once")
    parser.add_argument("--sim", type=Path, default=OUT / "sim", help="signoff's run folder, emptied first")
    args = parser.parse_args(argv[1:])
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    record = RECORD if args.draws == DRAWS else OUT / "drift_draws.rst"
    sim = args.sim.resolve()

    OUT.mkdir(parents=True, exist_ok=True)
    commit = records.commit(ROOT)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", CORNER, "--samples", str(args.draws),
               "-j", str(args.workers), "--out", str(sim)]
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall_seconds = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = run.stdout + run.stderr
    (OUT / "signoff.txt").write_text(output)

    failures = [f"- {line.strip()}" for line in output.splitlines()
                if line.startswith(("SIGNOFF ERROR", "Traceback"))]
    summaries = records.run_summaries(output.splitlines(), BENCHES)
    failures += [f"- {label}: {text}" for label, (ran, text) in summaries.items() if not ran]
    try:
        values = row_values(records.values(sim / "spec/values.csv"))
    except (records.RecordError, DrawError) as error:
        values = {}
        failures.append(f"- {error}")
    for row in ROWS.values():
        if not has_values(values, row):
            failures.append(f"- signoff gave no value of {row}, because one of its runs failed. The "
                            "figures of the other draws come from their run logs alone, not held "
                            "against values.csv.")
    samples = range(1, args.draws + 1)
    results = {}
    for sample in samples:
        try:
            results[sample] = read_draw(sim, sample, values)
        except DrawError as error:
            failures.append(f"- draw {sample}, {error}")
    if not results:
        print("drift-draws: no draw gave figures", file=sys.stderr)
        print("\n".join(failures), file=sys.stderr)
        return 1

    record.write_text(document(results, failures, commit, extracted(sim, samples), args.draws, args.workers,
                               usage.ru_utime + usage.ru_stime, wall_seconds))
    print(f"drift-draws: wrote {record}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
