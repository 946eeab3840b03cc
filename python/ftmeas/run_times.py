"""Simulation time of every run of a finished signoff run, by bench, corner and draw."""
import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

# A run folder holds the command line written at its start and the logs written up to its end.
STARTS = {"run.log.cmd": ("run.log", "post.log"), "command.log.cmd": ("command.log",)}
# A plain deck ends with ngspice's elapsed time of its analyses, and the model and marginal
# commands give each deck's CPU. With one run a core the two agree within a few per cent.
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")
DECK = re.compile(r"^ngspice CPU time of (.+): (\S+) s\s*$")


class TableError(ValueError):
    pass


def run_seconds(folder):
    """Seconds from the command line's write to the last log's, or None for no run folder."""
    for start_name, end_names in STARTS.items():
        start = folder / start_name
        if not start.is_file():
            continue
        ends = [folder / name for name in end_names if (folder / name).is_file()]
        if not ends:
            raise TableError(f"{folder}: {start_name} has no log beside it")
        seconds = max(end.stat().st_mtime for end in ends) - start.stat().st_mtime
        if seconds < 0:
            raise TableError(f"{folder}: log older than its command line")
        return seconds
    return None


def _seconds(text, folder, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{folder}: not a number: {line!r}")
    if not math.isfinite(value) or value < 0:
        raise TableError(f"{folder}: not a time: {line!r}")
    return value


def cpu_seconds(folder):
    """ngspice seconds that the run's log reports, or None where it reports none."""
    log = folder / "run.log"
    if log.is_file():
        found = None
        for line in log.read_text(errors="replace").splitlines():
            match = ANALYSIS.match(line.strip())
            if match:
                found = _seconds(match[1], folder, line)
        return found
    log = folder / "command.log"
    if log.is_file():
        decks = [DECK.match(line.strip()) for line in log.read_text(errors="replace").splitlines()]
        decks = [match for match in decks if match and match[1] != "the corner"]
        if decks:
            return sum(_seconds(match[2], folder, match[0]) for match in decks)
    return None


def place(relative):
    """(group, bench, corner) of a run folder below a configuration's folder."""
    parts = relative.parts
    if len(parts) == 3 and parts[0] == "spec":
        group = "spec"
    elif len(parts) == 6 and parts[0] == "faults" and parts[2:4] == ("run", "spec"):
        group = f"fault {parts[1]}"
    else:
        raise TableError(f"{relative}: not a bench run folder")
    bench, run = parts[-2], parts[-1]
    corner = run.split("_sample_")[0]
    return group, bench, corner


def collect(configuration):
    """Runs, ngspice seconds, run seconds and runs without an ngspice figure by (group, bench, corner)."""
    totals = defaultdict(lambda: [0, 0.0, 0.0, 0])
    for folder, _, files in os.walk(configuration):
        if not any(name in STARTS for name in files):
            continue
        relative = Path(folder).relative_to(configuration)
        # A fault's own folder times the whole rerun, whose runs are counted below it.
        if len(relative.parts) == 2 and relative.parts[0] == "faults":
            continue
        seconds = run_seconds(Path(folder))
        cpu = cpu_seconds(Path(folder))
        total = totals[place(relative)]
        total[0] += 1
        total[2] += seconds
        if cpu is None:
            total[3] += 1
        else:
            total[1] += cpu
    if not totals:
        raise TableError(f"{configuration}: no run folders")
    return totals


def table(build):
    rows = []
    for configuration in sorted(path for path in Path(build).iterdir() if path.is_dir()):
        for key, (runs, cpu, seconds, unmeasured) in sorted(collect(configuration).items()):
            rows.append((configuration.name, *key, runs, cpu, seconds, unmeasured))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="signoff's output folder, for example build/signoff")
    args = parser.parse_args(argv)
    try:
        rows = table(args.build)
    except (TableError, OSError) as problem:
        print(f"run_times: {problem}", file=sys.stderr)
        return 1
    print("ngspice time from each run's log (elapsed time of a deck's analyses, CPU of each deck of a")
    print("command), and run time from its files' times; a run whose log gives no ngspice time (the")
    print("logic and flow commands, a run that stopped early) counts in the last column")
    print(f"{'configuration':16s} {'group':34s} {'bench':10s} {'corner':10s} {'runs':>4s} "
          f"{'spice s':>7s} {'run s':>7s} {'no spice':>8s}")
    for configuration, group, bench, corner, runs, cpu, seconds, unmeasured in rows:
        print(f"{configuration:16s} {group:34s} {bench:10s} {corner:10s} {runs:4d} "
              f"{cpu:7.0f} {seconds:7.0f} {unmeasured:8d}")
    print(f"total {sum(row[5] for row in rows):.0f} s of ngspice time and "
          f"{sum(row[6] for row in rows):.0f} s of run time in {sum(row[4] for row in rows)} runs, "
          f"{sum(row[7] for row in rows)} of them without an ngspice figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
