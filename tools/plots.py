import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bucor.measure import tian_loop_gain  # noqa: E402
from bucor.waveforms import read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODES = {"1": "fast", "0": "low power"}


def figure():
    return plt.subplots(figsize=(5.2, 3.4), dpi=90)


def finish(fig, axes, title, run, path):
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    fig.text(0.01, 0.01, run, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)


def gm_against_common_mode(spec, out, run):
    fig, axis = figure()
    for corner in CORNERS:
        table = read_table(spec / "gmsweep" / f"{corner}_fast_1" / "gmsweep.txt", least=3)
        vcm, gm = table.real("vcm"), table.real("gm")
        middle = np.interp(vcm[-1] / 2, vcm, gm)
        axis.plot(vcm, 100 * (gm / middle - 1), label=corner)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("gm change from mid-supply (%)")
    finish(fig, [axis], "Input-stage gm at 100 kHz, fast mode", run, out / "gm_vs_vcm.png")


def loop_gain(spec, out, run):
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.2, 4.6), dpi=90, sharex=True)
    for fast, mode in MODES.items():
        folder = spec / "loop" / f"tt_fast_{fast}"
        voltage, current = read_table(folder / "loop_v2.txt"), read_table(folder / "loop_i2.txt")
        gain = tian_loop_gain(voltage.complex("v(x)"), voltage.complex("i(vt)"),
                              current.complex("v(x)"), current.complex("i(vt)"))
        frequency = voltage.scale
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=mode)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=mode)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(fig, [magnitude, phase], "Buffer loop gain at tt, output at VDD/2", run, out / "loop_tt.png")


def step_response(spec, out, run):
    fig, axis = figure()
    for fast, mode in MODES.items():
        table = read_table(spec / "step" / f"tt_fast_{fast}" / "step.txt", least=10)
        t, vout = table.real("time"), table.real("v(out)")
        shown = (t > 4e-6) & (t < 15e-6)
        axis.plot(1e6 * (t[shown] - 5e-6), vout[shown], label=mode)
    axis.set_xlabel("time from the input edge (us)")
    axis.set_ylabel("out (V)")
    finish(fig, [axis], "Step from 0.1 V to 1.5 V at tt, 2 pF load", run, out / "step_tt.png")


def figures(path):
    """The `name = number` lines of a post or run log."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def offset_histogram(spec, out, run):
    fig, axis = figure()
    runs = sorted((spec / "offset").glob("*_sample_*"))
    if len(runs) < 300:
        raise SystemExit(f"{spec / 'offset'} holds {len(runs)} offset runs, not 300")
    found = [figures(folder / "post.log") for folder in runs]
    levels = (0, 25, 50, 75, 100)
    for prefix, label in (("vos", "before trim"), ("trim", "codes held")):
        values = [entry[f"{prefix}_l{level}_mv"] for entry in found for level in levels]
        axis.hist(values, bins=np.arange(-20, 20.25, 0.5), histtype="step", label=f"{label} ({len(values)})")
    axis.set_xlabel("out - inp (mV)")
    axis.set_ylabel("readings")
    finish(fig, [axis], "Offset, 30 samples at 5 levels, 5 corners, both modes", run, out / "offset_hist.png")


def offset_against_code(spec, out, run):
    fig, axis = figure()
    for fast, mode in MODES.items():
        table = read_table(spec / "trim_offset" / f"tt_fast_{fast}" / "trim_offset.txt", least=3)
        axis.plot(table.real("code"), 1000 * table.real("error"), label=mode)
    axis.set_xlabel("offset code")
    axis.set_ylabel("out - inp (mV)")
    finish(fig, [axis], "Offset against its word at tt, input at VDD/2", run, out / "offset_code.png")


def trimmed_step(spec, out, run):
    fig, axis = figure()
    for fast, mode in MODES.items():
        runs = sorted((spec / "offset").glob(f"tt_fast_{fast}_sample_*"))
        for k, folder in enumerate(runs):
            table = read_table(folder / "offset_step.txt", least=10)
            t, vin, vout = table.real("time"), table.real("v(inp)"), table.real("v(out)")
            start = t[np.flatnonzero(vin < 0.15)[-1]]
            shown = (t >= start) & (t < start + 20e-6)
            final = vout[t > t[-1] - 10e-6].mean()
            axis.plot(1e6 * (t[shown] - start), 1000 * (vout[shown] - final), color=f"C{int(fast)}", lw=0.6,
                      label=f"{mode} ({len(runs)} samples)" if k == 0 else None)
    axis.axhline(1.4, color="k", lw=0.6, ls="--")
    axis.axhline(-1.4, color="k", lw=0.6, ls="--")
    axis.set_ylim(-6, 6)
    axis.set_xlabel("time from the input edge (us)")
    axis.set_ylabel("out - final (mV)")
    finish(fig, [axis], "Step 0.1 V to 1.5 V under mismatch, codes held, tt", run, out / "step_trimmed.png")


def noise_spectrum(spec, out, run):
    fig, axis = figure()
    for corner in CORNERS:
        table = read_table(spec / "noise" / f"{corner}_fast_1" / "noise_spectrum.txt", least=10)
        axis.loglog(table.scale, 1e9 * table.real("inoise_spectrum"), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    finish(fig, [axis], "Input-referred noise, fast mode, VDD/2", run, out / "noise.png")


def thd_spectrum(spec, out, run):
    path = spec / "model" / "tt" / "model_thd_spectrum.csv"
    with open(path) as handle:
        rows = [(float(entry["frequency_hz"]), float(entry["level_db"])) for entry in csv.DictReader(handle)]
    frequency, level = np.array(rows).T
    fig, axis = figure()
    axis.semilogx(frequency[frequency > 0], level[frequency > 0], label="model, tt")
    axis.set_ylim(-200, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBc)")
    finish(fig, [axis], "Model spectrum, 1.4 Vpp 1 kHz tone at 1.8 V", run, out / "thd_model.png")


def load_margin(datasheet, out, run):
    fig, axis = figure()
    for fast, mode in MODES.items():
        points = []
        for folder in sorted((datasheet / "load" / "spec" / "loop").glob(f"ff_cold_cload_*_fast_{fast}*")):
            load = float(re.search(r"cload_([\d.]+)p", folder.name)[1])
            points.append((load, figures(folder / "post.log")["pm_deg"]))
        if len(points) != 3:
            raise SystemExit(f"{datasheet / 'load'} holds {len(points)} load runs of the {mode} mode, not 3")
        points.sort()
        axis.plot(*zip(*points), marker="o", label=mode)
    axis.set_xlabel("load capacitance (pF)")
    axis.set_ylabel("phase margin (deg)")
    finish(fig, [axis], "Phase margin against load at ff_cold, worst level", run, out / "pm_vs_load.png")


def supply_rejection(datasheet, out, run):
    fig, axis = figure()
    for fast, mode in MODES.items():
        folders = sorted((datasheet / "psrr" / "spec" / "psrr").glob(f"tt_fast_{fast}*"))
        if not folders:
            raise SystemExit(f"{datasheet / 'psrr'} has no tt run of the {mode} mode")
        table = read_table(folders[0] / "psrr.txt", least=10)
        axis.semilogx(table.scale, table.real("psrr"), label=mode)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR, vdd to out (dB)")
    finish(fig, [axis], "Supply rejection at tt, input at VDD/2", run, out / "psrr.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/bucor/spec", type=pathlib.Path)
    parser.add_argument("--datasheet", default="build/datasheet", type=pathlib.Path)
    parser.add_argument("--out", default="doc/plots", type=pathlib.Path)
    parser.add_argument("--run", required=True, help="the run that made the data, printed on every plot")
    parser.add_argument("--datasheet-run", required=True, help="the `make datasheet` run, printed on its plots")
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    gm_against_common_mode(options.spec, options.out, options.run)
    loop_gain(options.spec, options.out, options.run)
    step_response(options.spec, options.out, options.run)
    offset_histogram(options.spec, options.out, options.run)
    offset_against_code(options.spec, options.out, options.run)
    trimmed_step(options.spec, options.out, options.run)
    noise_spectrum(options.spec, options.out, options.run)
    thd_spectrum(options.spec, options.out, options.run)
    load_margin(options.datasheet, options.out, options.datasheet_run)
    supply_rejection(options.datasheet, options.out, options.datasheet_run)


if __name__ == "__main__":
    main()
