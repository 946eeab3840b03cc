"""Writes the datasheet's per-corner tables and trim transfer plot from a signoff build folder."""
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from ftmeas import area, records, trim

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "doc/datasheet_tables.rst"
PLOT = ROOT / "doc/trim_transfer.png"
CONFIG = ROOT / "signoff/fieldtrim.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
WAKEUPS = {1: "SEL 15, level below the threshold", 2: "SEL 0, level above the threshold",
           3: "SEL 9, offset injected before the inn device"}
PARTS = re.compile(r"^idd_parts analog=(\S+) digital=(\S+) reference=(\S+)\s*$")
INJECTED = re.compile(r"^wake injected offset=(\S+)\s*$")
ABSENT = "not yet run"
WAKE_MARK = "wake-up timing tables"  # include markers for doc/datasheet.rst
AREA_MARK = "area tables"
NOT_HERE = "not run"


class DatasheetError(ValueError):
    pass


# INPUTS
def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    return path.read_text().splitlines()


def configuration(path):
    """The [[spec]] rows by name and the corners by name of a signoff configuration and the
    files that it includes."""
    path = Path(path)
    specs, corners = {}, {}
    for part in [path, *included(path)]:
        if not part.is_file():
            raise DatasheetError(f"no file {part}")
        try:
            data = tomllib.loads(part.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{part}: {error}") from None
        specs.update({spec["name"]: spec for spec in data.get("spec", [])})
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return specs, corners


def included(path):
    try:
        names = tomllib.loads(path.read_text()).get("include", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    names = [names] if isinstance(names, str) else names
    # signoff names an included file from the project's root, one level above signoff/
    return [path.parent.parent / name for name in names]


def corner_of(where):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in CORNERS:
        raise DatasheetError(f"values.csv: unknown corner in {where!r}")
    return corner


def grouped(rows):
    """values.csv rows as {row: {corner: [values]}}, each value with its unit."""
    found = {}
    for row, where, value, unit in rows:
        found.setdefault(row, {}).setdefault(corner_of(where), []).append((value, unit))
    return found


def wake_log(lines, where):
    """Wake-ups, supply currents and injected offset of one wake run log."""
    wakes = records.wakeups(lines, where)
    missing = [number for number in WAKEUPS if number not in wakes]
    if missing:
        raise DatasheetError(f"{where}: no result for wake-up {missing}")
    figures = records.figures(lines, where)
    parts = injected = None
    for line in lines:
        text = line.strip()
        if text.startswith("idd_parts"):
            match = PARTS.match(text)
            if not match:
                raise DatasheetError(f"{where}: cannot read {text!r}")
            parts = [records.number(word, where) for word in match.groups()]
        elif text.startswith("wake injected"):
            match = INJECTED.match(text)
            if not match:
                raise DatasheetError(f"{where}: cannot read {text!r}")
            injected = records.number(match[1], where)
    missing = [name for name, value in (("idd_on_ua", figures.get("idd_on_ua")), ("idd_pd_na", figures.get("idd_pd_na")),
                                        ("idd_parts", parts), ("wake injected offset", injected)) if value is None]
    if missing:
        raise DatasheetError(f"{where}: no {', '.join(missing)}")
    return {"wakes": wakes, "on_ua": figures["idd_on_ua"], "analog_ua": -1e6 * parts[0],
            "digital_ua": -1e6 * parts[1], "pd_na": figures["idd_pd_na"], "injected_mv": 1e3 * injected}


def band_centres(lines, where):
    """Band centre in mV against trim code, by sel, from the trim bench's trip records."""
    try:
        trips, _, _ = trim.parse(lines)
    except trim.TripError as error:
        raise DatasheetError(f"{where}: {error}") from None
    if not trips:
        raise DatasheetError(f"{where}: no trip records")
    centres = {}
    for (sel, code), (up, down) in trips.items():
        centres.setdefault(sel, {})[code] = 500 * (up + down)
    return centres


def core_area(build):
    path = Path(build) / "fieldtrim_core/report.json"
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    try:
        value = json.loads(path.read_text())["figures"]["ft_core.area_um2"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no ft_core.area_um2 ({error})") from None
    if not isinstance(value, (int, float)) or value <= 0:
        raise DatasheetError(f"{path}: ft_core.area_um2 is {value!r}")
    return float(value)


def netlists(build):
    """Blocks of the run's netlist, split into extracted layouts and schematics."""
    folder = Path(build) / "fieldtrim/netlists"
    names = sorted(path.name for path in folder.glob("*.spice"))
    if not names:
        raise DatasheetError(f"no netlist in {folder}")
    schematics = [name.split(".")[0] for name in names if name.endswith(".schematic.spice")]
    extracted = [name.split(".")[0] for name in names if not name.endswith(".schematic.spice")]
    return extracted, [name for name in schematics if not name.startswith("sg13g2_")]


# FIGURES
def worst(values, spec):
    """The value with the least margin to the row's limit; none for a row without a limit."""
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        return None
    margins = [min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))
               for value in values]
    return values[margins.index(min(margins))]


def number_text(value):
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    if value == int(value) and abs(value) < 100:
        return f"{value:.0f}"
    # Three significant figures, trailing zeros kept, and no bare point after a whole number.
    return f"{value:#.3g}".rstrip(".")


def quantity(value, unit, text=number_text):
    return text(value) if unit in ("ratio", "") else f"{text(value)} {unit}"


def limit_number(value):
    return f"{value:g}"


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if unit == "pass":
        text = "must pass"
    elif low is not None and high is not None:
        text = f"{limit_number(low)} to {quantity(high, unit, limit_number)}"
    elif low is not None:
        text = f"at least {quantity(low, unit, limit_number)}"
    elif high is not None:
        text = f"at most {quantity(high, unit, limit_number)}"
    else:
        text = "reported"
    corners = spec.get("corners")
    if corners and set(corners) != set(CORNERS):
        text += f" ({', '.join(corners)})"
    return text + (", stretch" if spec.get("stretch") and (low is not None or high is not None) else "")


def cell(found, spec, corner):
    """One corner's cell of a values.csv row, from its one value or its mismatch draws."""
    entries = found.get(corner)
    if not entries:
        return NOT_HERE
    values = [value for value, _ in entries]
    unit = entries[0][1]
    if any(other != spec.get("unit") for _, other in entries):
        raise DatasheetError(f"values.csv: row {spec['name']} at {corner} is not in {spec.get('unit')}")
    if unit == "pass":
        return "pass" if all(value >= 1 for value in values) else "fail"
    if len(values) == 1:
        return quantity(values[0], unit)
    pick = worst(values, spec)
    if pick is None:
        return f"{number_text(min(values))} to {quantity(max(values), unit)} ({len(values)} draws)"
    return f"{quantity(pick, unit)}, worst of {len(values)} draws"


def spec_row(label, name, values, specs):
    if name not in specs:
        raise DatasheetError(f"no limit row {name}")
    spec = specs[name]
    if name not in values:
        return [label, limit_text(spec), *[ABSENT] * len(CORNERS)]
    return [label, limit_text(spec), *[cell(values[name], spec, corner) for corner in CORNERS]]


def log_row(label, limit, texts):
    return [label, limit, *[texts[corner] for corner in CORNERS]]


# TABLES
def list_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [["Quantity", "Limit", *CORNERS], *rows]:
        if len(row) != len(CORNERS) + 2:
            raise DatasheetError(f"table row with the wrong number of cells: {row}")
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}".rstrip() for text in row[1:]]
    return "\n".join(lines)


def wake_cell(wake):
    ok, time, code = wake
    if not ok:
        return f"no correct decision within {number_text(time)} us"
    return f"{number_text(time)} us, code {code:+d}"


def tables(values, specs, wakes, centres):
    wake_rows = [log_row(f"Release to ``done``, {text}", "", {corner: wake_cell(wakes[corner]["wakes"][number])
                                                                   for corner in CORNERS})
                 for number, text in WAKEUPS.items()]
    wake_rows.append(log_row("Offset injected in the third wake-up", "",
                             {corner: f"{number_text(wakes[corner]['injected_mv'])} mV" for corner in CORNERS}))
    wake_rows += [spec_row("Longest release to ``done``", "wake_time", values, specs),
                  spec_row("Correct decision at ``done`` in every wake-up", "function", values, specs)]

    for corner in CORNERS:
        if 0 not in centres[corner] or 0 not in centres[corner][0]:
            raise DatasheetError(f"trim bench at {corner}: no trip point at sel 0 code 0")
    trim_rows = [
        log_row("Band centre at code 0, SEL 0", "", {corner: f"{number_text(centres[corner][0][0])} mV" for corner in CORNERS}),
        spec_row("Correction at code +15", "trim_range_plus", values, specs),
        spec_row("Correction at code -15", "trim_range_minus", values, specs),
        spec_row("Correction at code +15, mismatch", "range_plus_mismatch", values, specs),
        spec_row("Correction at code -15, mismatch", "range_minus_mismatch", values, specs),
        spec_row("Smallest single-code step", "step_min", values, specs),
        spec_row("Largest single-code step", "step_max", values, specs),
        spec_row("Hysteresis at code 0", "hysteresis", values, specs),
        spec_row("Hysteresis at code 0, mismatch", "hysteresis_mismatch", values, specs),
        spec_row("Output flips at the 7 to 8 carry", "kick", values, specs),
        spec_row("Step at 95 C over step at -40 C", "step_ratio", values, specs),
        spec_row("Band centre of a kept code across the temperature range", "drift", values, specs),
        spec_row("Same, mismatch", "drift_mismatch", values, specs),
    ]
    offset_rows = [
        spec_row("Offset before trim, sigma", "pretrim_offset_sigma", values, specs),
        spec_row("Residual offset after trim, 100 mV/ms ramp", "residual_offset", values, specs),
        spec_row("Residual offset after trim at typical", "residual_offset_typical", values, specs),
        spec_row("Residual with +8 mV injected", "inject_plus8", values, specs),
        spec_row("Residual with -8 mV injected", "inject_minus8", values, specs),
        spec_row("Propagation delay, 10 mV overdrive, 20 fF", "delay", values, specs),
        spec_row("Decision delay at one step of overdrive", "decision_step", values, specs),
        spec_row("Sense node 63% time, loaded by the core", "sense_tau", values, specs),
        spec_row("Sense filter 63% time, unloaded", "sense_tau_bare", values, specs),
    ]
    supply_rows = [
        spec_row("Enabled, vdda and vddd, photodiode excluded", "supply_current", values, specs),
        log_row("Enabled, vdda and vddd, from the wake bench", "", {corner: f"{number_text(wakes[corner]['on_ua'])} uA" for corner in CORNERS}),
        log_row("Enabled, vdda alone", "", {corner: f"{number_text(wakes[corner]['analog_ua'])} uA" for corner in CORNERS}),
        log_row("Enabled, vddd with the 2 uA bias reference", "", {corner: f"{number_text(wakes[corner]['digital_ua'])} uA" for corner in CORNERS}),
        spec_row("Analog power-down current, vdda", "powerdown_current", values, specs),
        log_row("Analog power-down current, from the wake bench", "", {corner: f"{number_text(wakes[corner]['pd_na'])} nA" for corner in CORNERS}),
        spec_row("Leakage of the calibration logic, fast Liberty", "logic_leakage", values, specs),
    ]
    return {
        "wake": list_table("Wake-up and calibration (wake bench)", wake_rows),
        "trim": list_table("Trim range and step (trim, range and drift benches)", trim_rows),
        "offset": list_table("Offset, delay and sense filter", offset_rows),
        "supply": list_table("Supply current", supply_rows),
    }


def area_table(core, estimates, factor):
    lines = [".. list-table:: Area", "   :header-rows: 1", "", "   * - Block", "     - Area (um2)", "     - Source",
             "   * - ft_core", f"     - {number_text(core)}", "     - drawn, signoff's lvs"]
    for block, (_, _, total) in estimates.items():
        lines += [f"   * - {block}", f"     - {number_text(round(total, -2))}", "     - estimate"]
    total = core + sum(total for _, _, total in estimates.values())
    lines += ["   * - Sum of the analog blocks", f"     - {number_text(round(total, -2))}",
              f"     - estimate, MOS placement factor {factor:.1f}"]
    return "\n".join(lines)


def document(build, commit, config=CONFIG, circuits=ROOT / "circuit"):
    """The generated tables as text, and the band centres for the plot."""
    build = Path(build)
    specs, corners = configuration(config)
    try:
        values = grouped(records.values(build / "fieldtrim/spec/values.csv"))
        wakes, centres = {}, {}
        for corner in CORNERS:
            log = build / f"fieldtrim/spec/wake/{corner}/run.log"
            wakes[corner] = wake_log(read_lines(log), log)
            log = build / f"fieldtrim/spec/trim/{corner}/run.log"
            centres[corner] = band_centres(read_lines(log), log)
        factor, estimates = area.estimate(area.read_circuits(circuits), core_area(build))
    except (records.RecordError, area.AreaError) as error:
        raise DatasheetError(str(error)) from None
    extracted, schematics = netlists(build)
    source = f"the extracted {', '.join(extracted)}" if extracted else "no extracted block"
    if schematics:
        source += f" and {', '.join(schematics)} as schematics"
    found = tables(values, specs, wakes, centres)
    generator = records.commit(ROOT)
    text = [
        f"Generated by ``make datasheet`` (python/ftmeas/datasheet.py on commit {generator}) "
        f"from the sign-off run of commit {commit}.",
        "Do not edit by hand.",
        "",
        f"Every figure below is a transistor simulation of that run, with {source}, "
        "and the nominal mismatch draw unless the cell names its draws, except the logic's leakage, "
        "which the flow bench of the same run reads from the fast Liberty of the routed logic. "
        f"A row that the run holds at other corners only reads \"{NOT_HERE}\" here, "
        f"and a row with no figure in the run reads \"{ABSENT}\".",
        "",
        corner_table(corners), "",
        found["trim"], "",
        found["offset"], "",
        found["supply"], "",
        f".. {WAKE_MARK}",
        "",
        found["wake"], "",
        f".. {AREA_MARK}",
        "",
        f"The area of the drawn core (ft_core) is signoff's ``ft_core.area_um2`` from the lvs of the run of commit {commit}. "
        f"The other blocks are estimates by python/ftmeas/area.py from the schematics in circuit/ on commit "
        f"{generator}.",
        "",
        area_table(core_area(build), estimates, factor), "",
    ]
    return "\n".join(text), centres


def corner_table(corners):
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"no corner {', '.join(missing)} in the configuration")
    rows = []
    for label, key, unit in (("Process", "process", ""), ("Supply", "vdd", " V"), ("Temperature", "temp", " C"),
                             ("Resistors", "res", ""), ("Capacitors", "cap", "")):
        texts = []
        for name in CORNERS:
            value = corners[name].get(key)
            if value is None and key in ("process", "vdd", "temp"):
                raise DatasheetError(f"corner {name}: no {key}")
            texts.append("typical" if value is None else f"{value}{unit}")
        rows.append([label, *texts])
    lines = [".. list-table:: Corners", "   :header-rows: 1", ""]
    for row in [["", *CORNERS], *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {text}" for text in row[1:]]
    return "\n".join(lines)


# PLOT
def plot(centres, path, commit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        for sel, style in zip(sorted(centres[corner]), ("-", "--")):
            codes = sorted(centres[corner][sel])
            axes.plot(codes, [centres[corner][sel][code] for code in codes], style, color=colour, marker="o",
                      markersize=3, label=f"{corner}, SEL {sel}")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("band centre, sense - tap (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"trim bench, commit {commit}, extracted core, nominal draw", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="make datasheet")
    parser.add_argument("build", help="signoff build folder, for example build/signoff")
    parser.add_argument("--commit", required=True, help="commit that the sign-off run was made on")
    parser.add_argument("--tables", default=TABLES, type=Path)
    parser.add_argument("--plot", default=PLOT, type=Path)
    parser.add_argument("--config", default=CONFIG, type=Path, help="signoff configuration that holds the limits")
    parser.add_argument("--circuits", default=ROOT / "circuit", type=Path)
    args = parser.parse_args(argv[1:])
    try:
        text, centres = document(args.build, args.commit, args.config, args.circuits)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.tables.write_text(text)
    plot(centres, args.plot, args.commit)
    print(f"datasheet: wrote {args.tables} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
