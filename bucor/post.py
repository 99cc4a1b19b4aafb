import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from bucor import measure, model, supplies
from bucor.measure import MeasurementError
from bucor.waveforms import read_number, read_record, read_table, record_rows, record_value

LEAST_SAMPLES = 10
LEAST_FREQUENCIES = 5
LOCAL_NODES = ("out", "dp", "ns1", "pg", "ng")
SEARCH_VDD = 1.8
OFFSET_KEYS = ("vdd", "dwell", "search_high", "search_low", "dwell_high", "dwell_low", "search_retries",
               "dwell_retries")
SUPPLY_SOURCE = "cells/bucor.spice"
SUPPLY_BUILT = "build/supply/bucor_metered.spice"
SUPPLY_SUM_UA = 0.1
UNTRIMMED_KEYS = ("vdd", "dwell", "dwell_high", "dwell_low", "dwell_retries")
THD_HARMONICS = 10
LEVEL_FILES = ("loop", "gmloop", "startup")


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


def probe_columns(table):
    """The names of the node and probe columns, v(x...) and i(vt...), of one run of a Tian probe."""
    node = [name for name in table.names if re.fullmatch(r"v\(x\d*\)", name)]
    probe = [name for name in table.names if re.fullmatch(r"i\(vt\d*\)", name)]
    if len(node) != 1 or len(probe) != 1:
        raise MeasurementError(f"{table.path.name} must hold one column v(x...) and one i(vt...), "
                               f"it holds {len(node)} and {len(probe)}")
    return node + probe


def level_count(options):
    if options.levels is None:
        raise MeasurementError(f"{options.bench} needs --levels, the number of levels that its deck runs")
    return options.levels


def loop(folder, options):
    figures = []
    for k in range(level_count(options)):
        voltage_run = read_table(folder / f"{options.bench}_v{k}.txt", LEAST_FREQUENCIES)
        current_run = read_table(folder / f"{options.bench}_i{k}.txt", LEAST_FREQUENCIES)
        frequency = voltage_run.real("frequency")
        other = current_run.real("frequency")
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6, atol=0):
            raise MeasurementError(f"{voltage_run.path.name} and {current_run.path.name} have different frequencies")
        node, probe = probe_columns(voltage_run)
        if probe_columns(current_run) != [node, probe]:
            raise MeasurementError(f"{voltage_run.path.name} and {current_run.path.name} have different columns")
        gain = measure.tian_loop_gain(voltage_run.complex(node), voltage_run.complex(probe),
                                      current_run.complex(node), current_run.complex(probe))
        try:
            figures.append(measure.loop_figures(frequency, gain))
        except MeasurementError as error:
            raise MeasurementError(f"level {k}: {error}") from None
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


def dwell_record(folder, name, options, search=False):
    """Path, entries and supply of an offset record whose nodes stayed inside the rails."""
    path = folder / name
    entries = read_record(path)
    vdd = record_value(entries, "vdd", path)
    if options.vdd is not None and abs(options.vdd - vdd) > 1e-3:
        raise MeasurementError(f"--vdd {options.vdd:g} disagrees with vdd = {vdd:g} V in {name}")
    phases = (("search", SEARCH_VDD), ("dwell", vdd)) if search else (("dwell", vdd),)
    for phase, supply_volts in phases:
        high, low = record_value(entries, f"{phase}_high", path), record_value(entries, f"{phase}_low", path)
        beyond = measure.outside_rails([("highest node", high), ("lowest node", low)], supply_volts)
        if beyond:
            raise MeasurementError(f"false operating point in the {phase}: the {beyond[0][0]} is at "
                                   f"{beyond[0][1]:.4g} V, beyond the rails 0 V and {supply_volts:g} V")
    return path, entries, vdd


def offset(folder, options):
    path, entries, vdd = dwell_record(folder, "offset.txt", options, search=True)

    rows = record_rows(entries, "dwell", path, skip=1)
    if any(len(row) != 2 for row in rows):
        raise MeasurementError("a dwell line of offset.txt does not read 'dwell TIME LEVEL ERROR'")
    dwells = [tuple(row) for row in rows]
    untrimmed, trimmed = measure.dwell_offsets(dwells, vdd)
    codes = {name: record_value(entries, name, path) for name in measure.TRIM_RANGES}
    margin = measure.code_margin(codes)
    search = {name: record_value(entries, name, path) for name in ("slope", "tail", "check")}
    retries = sum(record_value(entries, name, path) for name in ("search_retries", "dwell_retries"))
    unknown = sorted({key for key, _ in entries} - set(OFFSET_KEYS) - set(codes) - set(search))
    if unknown:
        raise MeasurementError(f"offset.txt has a line '{unknown[0]}' that no figure reads")

    figures = [(f"vos_l{round(100 * level)}_mv", 1000 * error) for level, error in untrimmed.items()]
    figures += [(f"trim_l{round(100 * level)}_mv", 1000 * trimmed[level]) for level in measure.UNTRIMMED_LEVELS]
    figures += [("trim_worst_mv", 1000 * max(abs(error) for error in trimmed.values())),
                ("code_margin", int(margin))]
    figures += [(name, int(code)) for name, code in codes.items()]
    figures += [("search_slope_mv_per_v", 1000 * search["slope"]), ("search_tail_mv", 1000 * search["tail"]),
                ("search_check_mv", 1000 * search["check"]), ("retries", int(retries))]

    table = transient(folder, "offset_step.txt")
    settle, settled = measure.final_step_settling(table.real("time"), table.real("v(inp)"), table.real("v(out)"))
    figures += [("settle_trim_us", settle * 1e6), ("settled_trim", int(settled))]
    return figures


def untrimmed(folder, options):
    path, entries, vdd = dwell_record(folder, "untrimmed.txt", options)
    unknown = sorted({key for key, _ in entries} - set(UNTRIMMED_KEYS))
    if unknown:
        raise MeasurementError(f"untrimmed.txt has a line '{unknown[0]}' that no figure reads")

    rows = record_rows(entries, "dwell", path, skip=1)
    if any(len(row) != 2 for row in rows):
        raise MeasurementError("a dwell line of untrimmed.txt does not read 'dwell TIME LEVEL ERROR'")
    errors = measure.untrimmed_offsets([tuple(row) for row in rows], vdd)
    figures = [(f"vos_l{round(100 * level)}_mv", 1000 * error) for level, error in errors.items()]
    return figures + [("retries", int(record_value(entries, "dwell_retries", path)))]


def supply_current(folder, options):
    path = folder / "supply.txt"
    entries = read_record(path)
    total = record_value(entries, "idd", path)
    rows = [words for key, words in entries if key == "block"]
    if any(len(words) != 2 for words in rows):
        raise MeasurementError("a block line of supply.txt does not read 'block NAME MICROAMPS'")
    names = [words[0] for words in rows]
    currents = [row[0] for row in record_rows(entries, "block", path, skip=1)]
    unknown = sorted({key for key, _ in entries} - {"idd", "block"})
    if unknown:
        raise MeasurementError(f"supply.txt has a line '{unknown[0]}' that no figure reads")

    # The deck must meter every leaf of cells/bucor.spice, each on the port of its own supply.
    if not Path(SUPPLY_BUILT).exists():
        raise MeasurementError(f"{SUPPLY_BUILT} is missing: run make netlists")
    try:
        built = Path(SUPPLY_BUILT).read_text()
        if supplies.subcircuits(built) != supplies.subcircuits(supplies.metered(Path(SUPPLY_SOURCE).read_text())):
            raise MeasurementError(f"{SUPPLY_BUILT} does not follow {SUPPLY_SOURCE}: run make netlists")
        wiring = supplies.supply_ports(built, (folder / "run.sp").read_text(), "xdut", "bucor_metered")
    except (supplies.NetlistError, OSError) as error:
        raise MeasurementError(str(error)) from None
    crossed = [(port, net) for port, net in wiring if port != net]
    if crossed:
        raise MeasurementError(f"supply port {crossed[0][0]} of xdut is on the net {crossed[0][1]}")
    leaves = [port[len(supplies.SUPPLY) + 1:] for port, _ in wiring]
    if sorted(names) != sorted(leaves) or len(set(names)) != len(names):
        raise MeasurementError(f"supply.txt meters {' '.join(names)}, the leaves are {' '.join(leaves)}")

    if abs(sum(currents) - total) > SUPPLY_SUM_UA:
        raise MeasurementError(f"the blocks draw {sum(currents):.4g} uA in all, the supply {total:.4g} uA")
    return [(f"idd_{name}_ua", current) for name, current in zip(names, currents)]


def code_table(folder, name, column):
    table = read_table(folder / f"{name}.txt", 3)
    return table.real("code"), table.real(column), table


def trim_ratio(folder, options):
    codes, difference, table = code_table(folder, "trim_ratio", "difference")
    across = table.real("input") - table.real("vfb")
    # Output slope of the buffer per code: 1.5 times the relative ratio difference, whose
    # weighting is a third.
    slope = 1.5 * difference / (across / 3)
    lsb, worst = measure.code_steps(codes, slope)
    return [("lsb_mv_per_v", 1000 * lsb), ("step_error", worst)]


def trim_cap(folder, options):
    codes, difference, _ = code_table(folder, "trim_cap", "difference")
    lsb, worst = measure.code_steps(codes, difference)
    return [("lsb_pct", 100 * lsb), ("step_error", worst)]


def trim_offset(folder, options):
    codes, error, _ = code_table(folder, "trim_offset", "error")
    lsb, worst = measure.code_steps(codes, error)
    return [("lsb_mv", 1000 * lsb), ("step_error", worst)]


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
    gmloop_error, out_error = [], []
    for k in range(level_count(options)):
        table = transient(folder, f"startup{k}.txt")
        gmloop_error.append(abs(table.real("v(vcs)")[-1] - table.real("v(vcsref)")[-1]))
        out_error.append(abs(table.real("v(out)")[-1] - table.real("v(inp)")[-1]))
    return [("gmloop_err_mv", 1000 * max(gmloop_error)), ("out_err_mv", 1000 * max(out_error))]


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


def thd(folder, options):
    table = transient(folder, "thd.txt")
    path = folder / "thd_tone.txt"
    entries = read_record(path)
    tone, periods = record_value(entries, "tone", path), record_value(entries, "periods", path)
    if not tone > 0 or periods < 1 or periods != round(periods):
        raise MeasurementError(f"thd_tone.txt gives {periods:g} periods of {tone:g} Hz, a whole number of "
                               "periods of a positive tone was expected")
    periods = int(periods)

    # coherent record
    t = table.real("time")
    step = np.diff(t)
    if np.ptp(step) > 1e-4 * step.mean():
        raise MeasurementError("thd.txt is not on a fixed time step (linearize the record)")
    exact = periods / (tone * step.mean())
    count = round(exact)
    if abs(exact - count) > 1e-3 or len(t) not in (count, count + 1):
        raise MeasurementError(f"thd.txt holds {len(t)} samples {step.mean():.6g} s apart, which is not "
                               f"{periods} whole periods of {tone:g} Hz")
    if count <= 2 * THD_HARMONICS * periods:
        raise MeasurementError(f"{count / periods:.3g} samples a period are too few for harmonic {THD_HARMONICS}")

    # linearize closes the record on the first sample of the next period, which is left out.
    vout, vin = table.real("v(out)")[:count], table.real("v(inp)")[:count]
    for column, values in (("v(out)", vout), ("v(inp)", vin)):
        strongest = int(np.argmax(model.spectrum(values)))
        if strongest != periods:
            raise MeasurementError(f"the strongest line of {column} is in bin {strongest}, not in bin {periods} "
                                   "of the fundamental")
    return [("thd_db", model.thd_db(vout, periods, THD_HARMONICS)), ("hd2_db", model.hd_db(vout, periods, 2)),
            ("hd3_db", model.hd_db(vout, periods, 3)), ("source_thd_db", model.thd_db(vin, periods, THD_HARMONICS))]


BENCHES = {"track": track, "loop": loop, "gmloop": loop, "step": step, "gmsweep": gmsweep,
           "offset": offset, "modeswitch": modeswitch, "startup": startup, "local": local,
           "burst": burst, "trim_ratio": trim_ratio, "trim_cap": trim_cap, "trim_offset": trim_offset,
           "thd": thd, "untrimmed": untrimmed, "supply": supply_current}


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def count(text):
    value = int(text)
    if value < 1:
        raise ValueError(text)
    return value


def bench_figures(options):
    if options.band_mv is not None and options.bench != "step":
        raise MeasurementError("--band-mv applies to the step bench only")
    if options.levels is not None and options.bench not in LEVEL_FILES:
        raise MeasurementError(f"--levels applies to the benches {', '.join(LEVEL_FILES)} only")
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
    parser.add_argument("--levels", type=count,
                        help=f"levels that {', '.join(LEVEL_FILES)} run one after another, each in files of its own")
    options = parser.parse_args(argv)
    return measure.report(f"post {options.bench}", lambda: bench_figures(options))


if __name__ == "__main__":
    sys.exit(main())
