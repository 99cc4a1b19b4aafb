import argparse
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bucor.measure import UNTRIMMED_LEVELS, level_volts  # noqa: E402

LEVELS = tuple(round(100 * level) for level in UNTRIMMED_LEVELS)
MODES = {"1": "fast", "0": "low power"}
EVERY = "all"
SWITCH_OFF = ".param MC_MM_SWITCH=0"
FIGURE = re.compile(r"\s*vos_l(\d+)_mv\s*=\s*(\S+)\s*")
SAMPLE_FOLDER = re.compile(r"tt_fast_([01])(?:\.0)?_sample_(\d+)")


# NETLISTS

def block_netlists(config):
    """Each leaf of a configuration with the netlist it is simulated from: a [[cell]]'s extracted one, else
    its schematic."""
    data = tomllib.loads(config.read_text())
    extracted = {cell["name"]: cell["extracted"] for cell in data.get("cell", []) if cell.get("extracted")}
    pattern = data["library"]["schematic"]
    return {name: pathlib.Path(extracted.get(name, pattern.format(cell=name))) for name in data["library"]["cells"]}


def without_mismatch(text, cell):
    """The netlist with the kit's mismatch switched off in the subcircuit of the cell.

    The kit's device models scale each AGAUSS draw by MC_MM_SWITCH, and ngspice looks the parameter up from
    the device outward through its instances, so a .param inside the cell holds every device below it at
    nominal. The draws are still made, so the other cells keep the values they have in a run with mismatch
    everywhere."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"the netlist of {cell} has {len(starts)} subcircuits named {cell}, one was expected")
    body = starts[0] + 1
    while body < len(lines) and lines[body].startswith("+"):
        body += 1
    return "\n".join(lines[:body] + [SWITCH_OFF] + lines[body:]) + "\n"


def write_case(netlists, case, folder):
    """The leaves' netlists with mismatch left on in the case's block alone, or in every block."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell, source in netlists.items():
        text = source.read_text()
        if case not in (EVERY, cell):
            text = without_mismatch(text, cell)
        (folder / f"{cell}.spice").write_text(text)


# RESULTS

def read_offsets(log):
    """{level: out - inp in mV} from the post's output of one run, every level exactly once."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            level, value = int(match[1]), float(match[2])
            if level in found:
                raise ValueError(f"{log} gives level {level} twice")
            if not math.isfinite(value):
                raise ValueError(f"{log} gives level {level} as {value}")
            found[level] = value
    if sorted(found) != sorted(LEVELS):
        raise ValueError(f"{log} gives the levels {sorted(found)}, not {list(LEVELS)}")
    return found


def collect(bench_folder, samples):
    """{mode: {level: [mV by sample]}} of a bench folder of signoff sim, which must hold every sample of
    both modes."""
    runs = {}
    for folder in bench_folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match:
            runs[(match[1], int(match[2]))] = folder
    found = {}
    for mode in MODES:
        for sample in range(1, samples + 1):
            folder = runs.get((mode, sample))
            if folder is None:
                raise ValueError(f"{bench_folder} has no run of sample {sample} with fast={mode}")
            for level, value in read_offsets(folder / "post.log").items():
                found.setdefault(mode, {}).setdefault(level, []).append(value)
    return found


def spread(values):
    """(sigma, mean) of the samples, sigma with n - 1 as signoff's 3sigma rows take it."""
    return statistics.stdev(values), statistics.fmean(values)


def root_sum_square(sigmas):
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def superposition_residual(single, every):
    """RMS over the samples of the all-block deviation less the sum of the single-block deviations, each
    from its own mean. It is small where the blocks' shares add linearly on the same draws."""
    deviations = [[value - statistics.fmean(values) for value in values] for values in single + [every]]
    residuals = [deviation[-1] - sum(deviation[:-1]) for deviation in zip(*deviations)]
    return math.sqrt(statistics.fmean(residual * residual for residual in residuals))


def table(results, blocks, samples, vdd):
    header = "| Mismatch in | " + " | ".join(f"{level_volts(level / 100, vdd):.1f} V" for level in LEVELS) + " |"
    lines = [f"Untrimmed out - inp at tt and {vdd:g} V, {samples} mismatch samples (seeds 1 to {samples}): "
             "sigma (mean) in mV."]
    for mode, name in MODES.items():
        lines += ["", f"{name.capitalize()} mode:", "", header, "|---|" + "---|" * len(LEVELS)]
        for case in blocks + [EVERY]:
            label = "every block" if case == EVERY else case
            cells = ["{:.2f} ({:+.2f})".format(*spread(results[case][mode][level])) for level in LEVELS]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        rss = [root_sum_square([spread(results[block][mode][level])[0] for block in blocks]) for level in LEVELS]
        lines.append("| root-sum-square of the blocks | " + " | ".join(f"{value:.2f}" for value in rss) + " |")
        ratio = [value / spread(results[EVERY][mode][level])[0] for value, level in zip(rss, LEVELS)]
        lines.append("| root-sum-square / every block | " + " | ".join(f"{value:.3f}" for value in ratio) + " |")
        residual = [superposition_residual([results[block][mode][level] for block in blocks],
                                           results[EVERY][mode][level]) for level in LEVELS]
        lines.append("| superposition residual, rms | " + " | ".join(f"{value:.2f}" for value in residual) + " |")
    return "\n".join(lines)


# RUNS

def simulate(sweep, case, netlists, samples, jobs, out):
    command = ["signoff", "sim", str(sweep), "untrimmed", "--corner", "tt", "--samples", str(samples),
               "--at", "fast=0,1", "-D", f"netlists={netlists}", "--out", str(out), "-j", str(jobs)]
    print("$ " + " ".join(command), flush=True)
    start = time.monotonic()
    finished = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(finished.stdout)
    sys.stderr.write(finished.stderr)
    if finished.returncode != 0:
        raise RuntimeError(f"signoff sim of case {case} failed (exit {finished.returncode})")
    print(f"case {case}: {time.monotonic() - start:.0f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Untrimmed offset at tt with mismatch in one block at a time.")
    parser.add_argument("--config", default="signoff/bucor.toml", type=pathlib.Path,
                        help="the configuration whose netlists are used")
    parser.add_argument("--sweep", default="sweeps/shares.toml", type=pathlib.Path)
    parser.add_argument("--out", default="build/shares", type=pathlib.Path)
    parser.add_argument("--samples", default=30, type=int)
    parser.add_argument("-j", "--jobs", default=2, type=int)
    options = parser.parse_args()

    netlists = block_netlists(options.config)
    missing = [str(path) for path in netlists.values() if not path.exists()]
    if missing:
        sys.exit(f"{missing[0]} is missing: run `make netlists` first")
    blocks = list(netlists)
    vdd = next(corner["vdd"] for corner in tomllib.loads(options.sweep.read_text())["corner"]
               if corner["name"] == "tt")

    results = {}
    start = time.monotonic()
    try:
        for case in blocks + [EVERY]:
            folder = options.out / "netlists" / case
            write_case(netlists, case, folder)
            runs = options.out / "runs" / case
            shutil.rmtree(runs, ignore_errors=True)
            simulate(options.sweep, case, folder, options.samples, options.jobs, runs)
            results[case] = collect(runs / "spec" / "untrimmed", options.samples)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(str(error))

    text = table(results, blocks, options.samples, vdd)
    (options.out / "shares.md").write_text(text + "\n")
    print()
    print(text)
    print(f"\n{len(results)} cases in {time.monotonic() - start:.0f} s, table in {options.out / 'shares.md'}")


if __name__ == "__main__":
    main()
