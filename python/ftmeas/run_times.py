"""Run time of every simulation of a finished signoff run, by bench, corner and draw."""
import argparse
import os
import sys
from collections import defaultdict
from pathlib import Path

# A run folder holds the command line written at its start and the logs written up to its end.
STARTS = {"run.log.cmd": ("run.log", "post.log"), "command.log.cmd": ("command.log",)}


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
    """Run count and seconds by (group, bench, corner) for one configuration's folder."""
    totals = defaultdict(lambda: [0, 0.0])
    for folder, _, files in os.walk(configuration):
        if not any(name in STARTS for name in files):
            continue
        relative = Path(folder).relative_to(configuration)
        # A fault's own folder times the whole rerun, whose runs are counted below it.
        if len(relative.parts) == 2 and relative.parts[0] == "faults":
            continue
        seconds = run_seconds(Path(folder))
        key = place(relative)
        totals[key][0] += 1
        totals[key][1] += seconds
    if not totals:
        raise TableError(f"{configuration}: no run folders")
    return totals


def table(build):
    rows = []
    for configuration in sorted(path for path in Path(build).iterdir() if path.is_dir()):
        for (group, bench, corner), (runs, seconds) in sorted(collect(configuration).items()):
            rows.append((configuration.name, group, bench, corner, runs, seconds))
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
    print(f"{'configuration':16s} {'group':34s} {'bench':10s} {'corner':10s} {'runs':>4s} {'seconds':>8s}")
    for configuration, group, bench, corner, runs, seconds in rows:
        print(f"{configuration:16s} {group:34s} {bench:10s} {corner:10s} {runs:4d} {seconds:8.0f}")
    print(f"total {sum(row[5] for row in rows):.0f} s in {sum(row[4] for row in rows)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
