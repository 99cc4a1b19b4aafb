import argparse
import datetime
import pathlib
import re
import subprocess
import sys

BEGIN = "<!-- supply: written by tools/supply_table.py, do not edit by hand -->"
END = "<!-- end of supply -->"
MODES = {"1": "Fast", "0": "Low power"}
PREFIX = "bucor_"

# Budget of the architecture notes (Current, GBW and gain) in uA, fast and low power
BUDGET = {"bias": (5, 3), "lshift": (8, 1.6), "pair": (15.5, 3.5), "fbota": (6, 1.5), "fc": (12, 2.4),
          "out": (24, 5)}
BUDGET_TOTAL = (70.5, 17)

RUN_FOLDER = re.compile(r"tt_fast_([01])(?:\.0)?")
BLOCK_FIGURE = re.compile(r"\s*idd_(\w+)_ua\s*=\s*(\S+)\s*")
TOTAL_FIGURE = re.compile(r"\s*idd_ua\s*=\s*(\S+)\s*")


def figures(folder):
    """(total, {block: uA}) of one supply run: the total as the deck prints it, the blocks as its post does."""
    totals = [float(match[1]) for match in map(TOTAL_FIGURE.fullmatch, (folder / "run.log").read_text().splitlines())
              if match]
    if len(totals) != 1:
        raise ValueError(f"{folder / 'run.log'} gives idd_ua {len(totals)} times, once was expected")
    blocks = {}
    for line in (folder / "post.log").read_text().splitlines():
        match = BLOCK_FIGURE.fullmatch(line)
        if match:
            blocks[match[1]] = float(match[2])
    if not blocks:
        raise ValueError(f"{folder / 'post.log'} gives no block's current")
    return totals[0], blocks


def runs(bench_folder):
    """{mode: (total, {block: uA})} of the tt runs of a supply bench folder, both modes."""
    found = {}
    for folder in sorted(bench_folder.iterdir()):
        match = RUN_FOLDER.fullmatch(folder.name)
        if match:
            if match[1] in found:
                raise ValueError(f"{bench_folder} holds two tt runs with fast={match[1]}")
            found[match[1]] = figures(folder)
    missing = [mode for mode in MODES if mode not in found]
    if missing:
        raise ValueError(f"{bench_folder} has no tt run with fast={missing[0]}")
    if found["1"][1].keys() != found["0"][1].keys():
        raise ValueError(f"the two modes of {bench_folder} meter different blocks")
    return found


def number(value):
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.2f}"


def budget(pair):
    return " / ".join(f"{value:g}" for value in pair)


def table(found, run):
    fast, low = found["1"], found["0"]
    lines = [BEGIN, "", f"At tt and 1.8 V, averaged over the settled window of the supply bench. Run: {run}.", "",
             "| Block | Fast (µA) | Low power (µA) | Budget, fast / low power (µA) |", "|---|---|---|---|"]
    for block in fast[1]:
        planned = budget(BUDGET[block]) if block in BUDGET else ""
        lines.append(f"| {PREFIX}{block} | {number(fast[1][block])} | {number(low[1][block])} | {planned} |")
    lines.append(f"| total (idd_ua) | {number(fast[0])} | {number(low[0])} | {budget(BUDGET_TOTAL)} |")
    return "\n".join(lines + ["", END])


def main():
    parser = argparse.ArgumentParser(description="Write the README's table of supply current by block.")
    parser.add_argument("--runs", default="build/signoff/bucor.sim.supply/spec/supply", type=pathlib.Path,
                        help="the supply bench's run folders")
    parser.add_argument("--command", default="signoff sim signoff/bucor.toml supply --corner tt",
                        help="the command that made the runs, for the table's caption")
    parser.add_argument("--readme", default="README.md", type=pathlib.Path)
    options = parser.parse_args()
    if not options.runs.is_dir():
        sys.exit(f"{options.runs} is missing: run `{options.command}` first")
    try:
        found = runs(options.runs)
    except (ValueError, OSError) as error:
        sys.exit(str(error))

    logs = list(options.runs.glob("*/post.log"))
    day = datetime.date.fromtimestamp(max(log.stat().st_mtime for log in logs)).isoformat()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=options.runs.resolve()).stdout.strip()
    run = f"`{options.command}` of {day} on commit {commit or 'unknown'}"
    text = options.readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{options.readme} has no supply markers")
    options.readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: table(found, run), text,
                                     flags=re.S))


if __name__ == "__main__":
    main()
