"""Readers for what `signoff sim` leaves behind, shared by the crossing and sweep tables."""
import csv
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
TAP = re.compile(r"^tap sel=(\d+) v=(\S+)\s*$")
WAKE = re.compile(r"^wake (\d+) ok=(\S+) time_us=(\S+) code=(\S+)\s*$")
SUMMARY = re.compile(r"^(\w+) ([\w.=, -]+?): (.*)$")
PAIR = re.compile(r"^\w+=[^\s(]+(\(sigma [^)]*\))?$")
MORE = re.compile(r" and \d+ more$")


class RecordError(ValueError):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{where}: not a number: {text!r}") from None


def figures(lines, where="log"):
    """Every `name = number` line of a run log; a name given twice keeps its last value."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = number(match[2], where)
    return found


def taps(lines, where="log"):
    """Tap voltages that the trim bench prints, by sel."""
    found = {}
    for line in lines:
        match = TAP.match(line.strip())
        if match:
            found[int(match[1])] = number(match[2], where)
    return found


def wakeups(lines, where="log"):
    """The wake bench's line for each wake-up, as {number: (ok, time in us, code)}."""
    found = {}
    for line in lines:
        match = WAKE.match(line.strip())
        if match:
            ok, time, code = (number(text, where) for text in match.group(2, 3, 4))
            found[int(match[1])] = (ok == 1, time, int(code))
    return found


def row_verdicts(lines):
    """The `row NAME, STATUS: RESULT` lines of signoff sim, by row name."""
    verdicts = {}
    for line in lines:
        match = ROW.match(line.strip())
        if match:
            verdicts[match[1]] = (match[2].strip(), match[3].strip())
    return verdicts


def run_summaries(lines, benches):
    """The summary line that signoff sim prints for each bench and point, as {label: (ran, text)}.
    A run ran when its summary is a list of name=value pairs; anything else is the failure."""
    found = {}
    for line in lines:
        match = SUMMARY.match(line.strip())
        if not match or match[1] not in benches:
            continue
        pairs = [part.strip() for part in re.split(r", (?=\w+=)", MORE.sub("", match[3]))]
        ran = all(PAIR.match(pair) and not pair.endswith("=none") for pair in pairs)
        found[f"{match[1]} {match[2]}"] = (ran, match[3])
    return found


def values(path):
    """values.csv of a sim folder as a list of (row, where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no file {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise RecordError(f"{path}: no column {sorted(missing)}")
        found = []
        for entry in reader:
            if None in entry or None in entry.values():
                raise RecordError(f"{path}: line {reader.line_num} has the wrong number of fields")
            found.append((entry["row"], entry["where"], number(entry["value"], path), entry["unit"]))
        return found


def commit(root):
    """Head commit of the working copy, marked when files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def rst_table(header, rows):
    """A simple reStructuredText table. An empty cell is written as a dash, since a blank
    first cell would continue the row above."""
    cells = [[str(cell) or "-" for cell in row] for row in [header, *rows]]
    if any(len(row) != len(header) for row in cells):
        raise RecordError("table row with the wrong number of cells")
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)
