import argparse
import csv
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BEGIN = "<!-- results: written by tools/results.py, do not edit by hand -->"
END = "<!-- end of results -->"
SHEET_BEGIN = ".. characteristics: written by tools/results.py, do not edit by hand"
SHEET_END = ".. end of characteristics"
TRIM_BEGIN = "<!-- trim: written by tools/results.py, do not edit by hand -->"
TRIM_END = "<!-- end of trim -->"
SHEET_TRIM_BEGIN = ".. trim: written by tools/results.py, do not edit by hand"
SHEET_TRIM_END = ".. end of trim"
MODE_NAMES = {"1": "fast", "0": "low power"}
SOURCES = {"model": "model, extracted blocks", "logic": "RTL", "flow": "routed netlist"}


def rows(config):
    """The rows of a configuration and its includes, in their order."""
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        found += rows(config.parent.parent / data["include"])
    return found + data.get("spec", [])


def drawn(config):
    """The cells that a configuration simulates from their extracted layout."""
    data = tomllib.loads(config.read_text())
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def pending(path):
    keys = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def meets(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def source(row, netlist):
    """What a row's figure comes from: the bench's own kind, or the netlist of the transistor benches."""
    return SOURCES.get(row["figure"].split(".")[0], netlist)


def worst(row, values):
    if "max" in row and "min" in row:
        return max(values, key=abs)
    if "min" in row:
        return min(values)
    return max(values)


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def read_values(values_csv):
    values = {}
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    return values


def table(config, values_csv, pending_path, run, cell_runs=()):
    """The results section: the whole buffer's rows, then one row of each drawn cell's own configuration.

    cell_runs holds (configuration, values.csv) pairs of the drawn cells' own runs."""
    values = read_values(values_csv)
    open_rows = pending(pending_path)
    extracted = drawn(config)
    if extracted:
        netlists = (f"{', '.join(extracted)} from their extracted layouts, the other blocks from schematics "
                  "with estimated wire loads")
    else:
        netlists = "Schematic netlists with estimated wire loads; no block is extracted yet"
    netlist = "extracted core" if extracted else "schematic"
    lines = [BEGIN, "",
             f"Worst figure of each row at each corner, over both modes and every level and sample that the row "
             f"sets. Run: {run}. Netlists: {netlists}.", "",
             "| Row | Unit | Limit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows(config):
        name = row["name"]
        measured = values.get(name, {})
        cells = [number(worst(row, measured[c])) if c in measured else "" for c in CORNERS]
        if f"bucor:spec:{name}" in open_rows:
            status = "pending"
        elif not measured:
            status = "not built" if row.get("stretch") else "not measured"
        else:
            figures = [v for per in measured.values() for v in per]
            bad = worst(row, figures)
            met = meets(row, bad)
            status = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
        if row.get("out_of_reach") and status != "met":
            status = "out of reach"
        used = source(row, netlist) if measured else ""
        lines.append(f"| {name} | {row.get('unit', '')} | {limit(row)} | " + " | ".join(cells)
                     + f" | {used} | {status} |")
    if cell_runs:
        lines += ["", "Own row of each drawn cell, from the last `signoff run` of its own configuration on the "
                  "extracted layout (corners tt, ss_cold and ff_hot of that configuration).", "",
                  "| Cell | Row | Unit | Limit | tt | ss_cold | ff_hot | Status |", "|---|---|---|---|---|---|---|---|"]
        for cell_config, cell_values in cell_runs:
            found = read_values(cell_values)
            for row in rows(cell_config):
                measured = found.get(row["name"])
                if not measured:
                    raise ValueError(f"{cell_values} has no figure of row {row['name']}")
                figures = [v for per in measured.values() for v in per]
                bad = worst(row, figures)
                met = meets(row, bad)
                cells = [number(worst(row, measured[c])) if c in measured else "" for c in ("tt", "ss_cold", "ff_hot")]
                lines.append(f"| {cell_config.stem} | {row['name']} | {row.get('unit', '')} | {limit(row)} | "
                             + " | ".join(cells) + f" | {'met' if met else 'missed'} |")
    lines += ["", END]
    return "\n".join(lines)


def characteristics(config, values_csv, pending_path, run, extra=()):
    """The datasheet's table: least, typical (worst at tt) and greatest figure of every measured row.

    extra holds (label, unit, {corner: [values]}, source) of figures that no row judges."""
    values = read_values(values_csv)
    open_rows = pending(pending_path)
    lines = [SHEET_BEGIN, "", f"Run: {run.replace('`', '``')}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Limit", "     - Unit",
             "     - Source", "     - Status"]

    def entry(cells):
        lines.append("   * - " + cells[0])
        lines.extend("     - " + cell for cell in cells[1:])

    for row in rows(config):
        measured = values.get(row["name"])
        if not measured:
            continue
        figures = [v for per in measured.values() for v in per]
        typical = number(worst(row, measured["tt"])) if "tt" in measured else ""
        bad = worst(row, figures)
        met = meets(row, bad)
        status = "met" if met else ("pending" if f"bucor:spec:{row['name']}" in open_rows else "missed")
        if row.get("stretch"):
            status += " (stretch)"
        about = row.get("about", row["name"]).replace("|", "\\|")
        entry([f"{about} ({row['name']})", number(min(figures)), typical,
               number(max(figures)), limit(row), row.get("unit", ""), source(row, "extracted core"), status])
    for label, unit, measured, where in extra:
        figures = [v for per in measured.values() for v in per]
        typical = number(measured["tt"][0]) if "tt" in measured else ""
        entry([label, number(min(figures)), typical, number(max(figures)), "", unit, where, "no limit"])
    lines += ["", SHEET_END]
    return "\n".join(lines)


def where_parts(where):
    """(corner, fast, sample) of a values.csv place such as 'ff_cold fast=0 sample 14'."""
    match = re.fullmatch(r"(\w+) fast=([01])(?:\.0)?(?:,? (?:sample (\d+)|3sigma of \d+ samples))?", where)
    if not match:
        raise ValueError(f"values.csv place '{where}' is not 'CORNER fast=F sample K'")
    return match[1], match[2], match[3]


def trim_rows(values_csv):
    """Per corner and mode: untrimmed 3-sigma bound (worst of the five level rows), and the worst
    trimmed offset and trimmed step with their samples."""
    found = {}
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            name = entry["row"]
            if not (name.startswith("offset_l") or name in ("offset_trimmed", "settle_mc_fast", "settle_mc_lp")):
                continue
            corner, fast, sample = where_parts(entry["where"])
            value = float(entry["value"])
            slot = found.setdefault((corner, fast), {})
            key = "untrimmed" if name.startswith("offset_l") else ("trimmed" if name == "offset_trimmed" else "step")
            if name.startswith("settle_mc") and (name == "settle_mc_fast") != (fast == "1"):
                continue
            best = slot.get(key)
            if best is None or abs(value) > abs(best[0]):
                slot[key] = (value, sample)
    return found


def trim_table(values_csv, run, rst=False):
    found = trim_rows(values_csv)
    header = ["Corner", "Mode", "Before trim, 3σ (mV)", "Codes held, worst (mV)", "Sample",
              "Step under mismatch, worst (µs)", "Sample"]
    body = []
    for corner in CORNERS:
        for fast in ("1", "0"):
            slot = found.get((corner, fast))
            if not slot or len(slot) != 3:
                raise ValueError(f"{values_csv} lacks the trim figures of {corner} fast={fast}")
            body.append([corner, MODE_NAMES[fast], f"{slot['untrimmed'][0]:.1f}", f"{slot['trimmed'][0]:.2f}",
                         slot["trimmed"][1], f"{slot['step'][0]:.2f}", slot["step"][1]])
    intro = f"Worst over 30 samples and the five levels at each corner and mode. Run: {run}."
    if rst:
        lines = [SHEET_TRIM_BEGIN, "", intro.replace("`", "``"), "", ".. list-table::", "   :header-rows: 1", ""]
        for cells in [header] + body:
            lines.append("   * - " + cells[0])
            lines.extend("     - " + cell for cell in cells[1:])
        return "\n".join(lines + ["", SHEET_TRIM_END])
    lines = [TRIM_BEGIN, "", intro, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines + ["", TRIM_END])


def datasheet_figures(folder):
    """Supply rejection and input resistance from the runs of `make datasheet`."""
    values = {}
    for post in sorted(pathlib.Path(folder).glob("spec/psrr/*/run.log")):
        corner = next(c for c in sorted(CORNERS, key=len, reverse=True) if post.parent.name.startswith(c + "_"))
        mode = "fast" if "_fast_1" in post.parent.name else "low power"
        for line in post.read_text().splitlines():
            match = re.fullmatch(r"\s*(psrr_\w+_db|rin_mohm)\s*=\s*(\S+)\s*", line)
            if match:
                key = (match[1], mode if match[1] != "rin_mohm" else "")
                values.setdefault(key, {}).setdefault(corner, []).append(float(match[2]))
    labels = {"psrr_1k_db": "PSRR from vdd at 1 kHz", "psrr_100k_db": "PSRR from vdd at 100 kHz",
              "psrr_1m_db": "PSRR from vdd at 1 MHz", "rin_mohm": "Input resistance, 0.1 V to VDD - 0.1 V"}
    found = []
    order = list(labels)
    for (name, mode), measured in sorted(values.items(), key=lambda item: (order.index(item[0][0]), item[0][1])):
        label = labels[name] + (f", {mode} mode" if mode else "")
        found.append((label, "MΩ" if name == "rin_mohm" else "dB", measured, "extracted core, make datasheet"))
    if len(found) != 7:
        raise ValueError(f"{folder} gives {len(found)} of the 7 supply-rejection and input-resistance figures")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/bucor.toml", type=pathlib.Path)
    parser.add_argument("--values", default="build/signoff/bucor/spec/values.csv", type=pathlib.Path)
    parser.add_argument("--pending", default="signoff/pending", type=pathlib.Path)
    parser.add_argument("--readme", default="README.md", type=pathlib.Path)
    parser.add_argument("--cell", action="append", default=[], metavar="CONFIG",
                        help="a drawn cell's configuration, whose values come from build/signoff/NAME/spec")
    parser.add_argument("--sheet", default="doc/datasheet.rst", type=pathlib.Path)
    parser.add_argument("--datasheet-runs", default="build/datasheet/psrr", type=pathlib.Path,
                        help="the supply-rejection runs of `make datasheet`")
    options = parser.parse_args()
    if not options.values.exists():
        sys.exit(f"{options.values} is missing: run `make signoff` first")
    cell_runs = []
    for path in map(pathlib.Path, options.cell):
        values = pathlib.Path("build/signoff") / path.stem / "spec" / "values.csv"
        if not values.exists():
            sys.exit(f"{values} is missing: run `signoff run {path}` first")
        cell_runs.append((path, values))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=options.values.resolve().parent).stdout.strip()
    day = datetime.date.fromtimestamp(options.values.stat().st_mtime).isoformat()
    run = f"`signoff run {options.config}` of {day} on commit {commit or 'unknown'}"
    text = options.readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{options.readme} has no results markers")
    new = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END),
                 lambda _: table(options.config, options.values, options.pending, run, cell_runs), text, flags=re.S)
    if TRIM_BEGIN not in new or TRIM_END not in new:
        sys.exit(f"{options.readme} has no trim markers")
    new = re.sub(re.escape(TRIM_BEGIN) + ".*?" + re.escape(TRIM_END),
                 lambda _: trim_table(options.values, run), new, flags=re.S)
    options.readme.write_text(new)

    sheet = options.sheet.read_text()
    if SHEET_BEGIN not in sheet or SHEET_END not in sheet:
        sys.exit(f"{options.sheet} has no characteristics markers")
    extra = datasheet_figures(options.datasheet_runs)
    sheet = re.sub(re.escape(SHEET_BEGIN) + ".*?" + re.escape(SHEET_END),
                   lambda _: characteristics(options.config, options.values, options.pending, run, extra), sheet,
                   flags=re.S)
    if SHEET_TRIM_BEGIN not in sheet or SHEET_TRIM_END not in sheet:
        sys.exit(f"{options.sheet} has no trim markers")
    sheet = re.sub(re.escape(SHEET_TRIM_BEGIN) + ".*?" + re.escape(SHEET_TRIM_END),
                   lambda _: trim_table(options.values, run, rst=True), sheet, flags=re.S)
    options.sheet.write_text(sheet)


if __name__ == "__main__":
    main()
