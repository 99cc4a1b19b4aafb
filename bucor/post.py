import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from bucor import measure
from bucor.measure import MeasurementError
from bucor.waveforms import read_number, read_raw, read_table

LEAST_SAMPLES = 10
LEAST_FREQUENCIES = 5
LOCAL_NODES = ("out", "dp", "ns1", "pg", "ng")


# HELPERS

def levels(table, bases):
    """The level suffixes (digits, or '' for a single level) under which every v(BASE) column exists."""
    found = {}
    for name in table.names:
        match = re.fullmatch(rf"v\(({'|'.join(bases)})(\d*)\)", name)
        if match:
            found.setdefault(match[2], set()).add(match[1])
    if not found:
        wanted = " ".join(f"v({base}K)" for base in bases)
        raise MeasurementError(f"{table.path.name} has none of the columns {wanted}")
    for suffix, present in sorted(found.items()):
        missing = [f"v({base}{suffix})" for base in bases if base not in present]
        if missing:
            raise MeasurementError(f"{table.path.name} has no column {missing[0]} beside the other columns "
                                   f"of level {suffix or 'one'}")
    return sorted(found, key=lambda suffix: (len(suffix), suffix))


def supply(table, given):
    if table.has("v(vdd)"):
        vdd = table.real("v(vdd)")
        if given is not None and abs(given - vdd[-1]) > 1e-3:
            raise MeasurementError(f"--vdd {given:g} disagrees with v(vdd) = {vdd[-1]:g} V in {table.path.name}")
        return vdd
    if given is None:
        raise MeasurementError(f"{table.path.name} has no column v(vdd), so --vdd is needed")
    return np.full(len(table), given)


def transient(folder, name):
    table = read_table(folder / name, LEAST_SAMPLES)
    measure.check_time(table.real("time"), LEAST_SAMPLES)
    return table


# BENCHES

def track(folder, options):
    table = transient(folder, "track.txt")
    start = read_number(folder / "track_start.txt")
    t, vdd = table.real("time"), supply(table, options.vdd)
    worst = max(measure.tracking_error(t, table.real(f"v(inp{k})"), table.real(f"v(out{k})"), vdd, start)
                for k in levels(table, ["inp", "out"]))
    return [("err_mv", 1000 * worst)]


def loop(folder, options):
    voltage_run = read_table(folder / f"{options.bench}_v.txt", LEAST_FREQUENCIES)
    current_run = read_table(folder / f"{options.bench}_i.txt", LEAST_FREQUENCIES)
    frequency = voltage_run.real("frequency")
    other = current_run.real("frequency")
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6, atol=0):
        raise MeasurementError(f"{voltage_run.path.name} and {current_run.path.name} have different frequencies")

    suffixes = levels(voltage_run, ["x"])
    if levels(current_run, ["x"]) != suffixes:
        raise MeasurementError(f"{voltage_run.path.name} and {current_run.path.name} have different levels")
    figures = []
    for k in suffixes:
        gain = measure.tian_loop_gain(voltage_run.complex(f"v(x{k})"), voltage_run.complex(f"i(vt{k})"),
                                      current_run.complex(f"v(x{k})"), current_run.complex(f"i(vt{k})"))
        try:
            figures.append(measure.loop_figures(frequency, gain))
        except MeasurementError as error:
            raise MeasurementError(f"level {k or 'one'}: {error}") from None
    gbw, margin, gain_db = (min(column) for column in zip(*figures))
    return [("gbw_mhz", gbw / 1e6), ("pm_deg", margin), ("dc_gain_db", gain_db)]


def step(folder, options):
    table = transient(folder, "step.txt")
    reference = read_table(folder / "step_ref.txt")
    if len(reference) != 1:
        raise MeasurementError(f"step_ref.txt has {len(reference)} rows, one operating point was expected")
    band = None if options.band_mv is None else options.band_mv / 1000
    rise, fall = measure.step_settling(table.real("time"), table.real("v(inp)"), table.real("v(out)"),
                                       float(reference.real("ref_lo")[0]), float(reference.real("ref_hi")[0]), band)
    return [("settle_us", rise[0] * 1e6), ("settled_rise", int(rise[1])),
            ("settle_fall_us", fall[0] * 1e6), ("settled_fall", int(fall[1]))]


def gmsweep(folder, options):
    table = read_table(folder / "gmsweep.txt")
    vdd = options.vdd
    if table.has("v(vdd)"):
        vdd = float(table.real("v(vdd)")[-1])
        if options.vdd is not None and abs(options.vdd - vdd) > 1e-3:
            raise MeasurementError(f"--vdd {options.vdd:g} disagrees with v(vdd) = {vdd:g} V in gmsweep.txt")
    variation, middle = measure.gm_variation(table.real("vcm"), table.real("gm"), vdd)
    return [("gm_var_pct", variation), ("gm_mid_us", middle * 1e6)]


def offset(folder, options):
    raw = read_raw(folder / "offset.raw")
    if raw.values.shape[0] != 1:
        raise MeasurementError(f"offset.raw holds {raw.values.shape[0]} points, one operating point was expected")
    if raw.has("v(vdd)"):
        vdd = raw.value("v(vdd)")
        if options.vdd is not None and abs(options.vdd - vdd) > 1e-3:
            raise MeasurementError(f"--vdd {options.vdd:g} disagrees with v(vdd) = {vdd:g} V in offset.raw")
    elif options.vdd is not None:
        vdd = options.vdd
    else:
        raise MeasurementError("offset.raw has no v(vdd), so --vdd is needed")
    vss = raw.value("v(vss)") if raw.has("v(vss)") else 0.0

    beyond = measure.outside_rails(raw.node_voltages(), vdd, vss)
    if beyond:
        shown = ", ".join(f"{name} = {volts:.4g} V" for name, volts in beyond[:3])
        more = f" and {len(beyond) - 3} more" if len(beyond) > 3 else ""
        raise MeasurementError(f"false operating point, nodes beyond the rails {vss:g} V and {vdd:g} V by over "
                               f"10 mV: {shown}{more}")
    return [("vos_mv", 1000 * (raw.value("v(out)") - raw.value("v(inp)")))]


def modeswitch(folder, options):
    table = transient(folder, "modeswitch.txt")
    t, vdd = table.real("time"), supply(table, options.vdd)
    rising, falling = measure.mode_edges(t, table.real("v(fast)"), vdd)
    end = float(t[-1])
    suffixes = levels(table, ["out", "vcs", "vcsref"])
    figures = []
    for name, start, stop in (("fast", rising, falling if falling > rising else end),
                              ("lp", falling, rising if rising > falling else end)):
        results = [measure.mode_settling(t, vdd, table.real(f"v(out{k})"), table.real(f"v(vcs{k})"),
                                         table.real(f"v(vcsref{k})"), start, stop) for k in suffixes]
        figures += [(f"to_{name}_us", max(time for time, _ in results) * 1e6),
                    (f"settled_{name}", int(all(settled for _, settled in results)))]
    return figures


def startup(folder, options):
    table = transient(folder, "startup.txt")
    suffixes = levels(table, ["inp", "out", "vcs", "vcsref"])
    gmloop_error = max(abs(table.real(f"v(vcs{k})")[-1] - table.real(f"v(vcsref{k})")[-1]) for k in suffixes)
    out_error = max(abs(table.real(f"v(out{k})")[-1] - table.real(f"v(inp{k})")[-1]) for k in suffixes)
    return [("gmloop_err_mv", 1000 * gmloop_error), ("out_err_mv", 1000 * out_error)]


def local(folder, options):
    worst, frequency, suffixes = {}, None, None
    for node in LOCAL_NODES:
        table = read_table(folder / f"local_{node}.txt", LEAST_FREQUENCIES)
        found = sorted((name[1:] for name in table.names if re.fullmatch(r"z\d+", name)), key=int)
        if not found:
            raise MeasurementError(f"local_{node}.txt has no impedance columns z0, z1 ...")
        if frequency is None:
            frequency, suffixes = table.real("frequency"), found
        else:
            other = table.real("frequency")
            if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6, atol=0):
                raise MeasurementError(f"local_{node}.txt and local_{LOCAL_NODES[0]}.txt have different frequencies")
            if found != suffixes:
                raise MeasurementError(f"local_{node}.txt and local_{LOCAL_NODES[0]}.txt have different levels")
        results = []
        for k in suffixes:
            try:
                results.append(measure.pole_damping(frequency, table.complex(f"z{k}")))
            except MeasurementError as error:
                raise MeasurementError(f"local_{node}.txt level {k}: {error}") from None
        worst[node] = min(results)
    damping, ring = min(worst.values())
    return ([("damping", damping), ("ring_mhz", ring / 1e6)] +
            [(f"damping_{node}", value) for node, (value, _) in worst.items()])


def burst(folder, options):
    table = transient(folder, "burst.txt")
    vdd = supply(table, options.vdd)
    ready = table.real("v(ready)") > vdd / 2
    fast = table.real("v(fast)") > vdd / 2
    suffixes = levels(table, ["inp", "out"])
    if not ready.any():
        raise MeasurementError("v(ready) never rises")

    both = np.concatenate(([False], fast & ready))
    bursts = int(np.count_nonzero(both[1:] & ~both[:-1]))
    if bursts < 2:
        raise MeasurementError(f"fewer than two bursts with v(fast) and v(ready) both high (found {bursts})")
    worst = max(np.max(np.abs(table.real(f"v(out{k})") - table.real(f"v(inp{k})"))[ready]) for k in suffixes)
    return [("err_mv", 1000 * worst)]


BENCHES = {"track": track, "loop": loop, "gmloop": loop, "step": step, "gmsweep": gmsweep,
           "offset": offset, "modeswitch": modeswitch, "startup": startup, "local": local,
           "burst": burst}


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def bench_figures(options):
    if options.band_mv is not None and options.bench != "step":
        raise MeasurementError("--band-mv applies to the step bench only")
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return BENCHES[options.bench](folder, options)


def main(argv=None):
    parser = Parser(prog="python3 -m bucor.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=positive, help="supply in V where the files have no v(vdd)")
    parser.add_argument("--band-mv", type=positive, help="settling band of step in mV (default: 0.1 %% of the step)")
    options = parser.parse_args(argv)
    return measure.report(f"post {options.bench}", lambda: bench_figures(options))


if __name__ == "__main__":
    sys.exit(main())
