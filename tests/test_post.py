import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bucor import post, supplies
from synthetic import step_record, uneven_time, write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def run(capsys, *argv):
    code = post.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    found = {}
    for line in out.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals and name.isidentifier(), line
        found[name] = float(number)
    return found


def passed(capsys, *argv):
    code, out, err = run(capsys, *argv)
    assert code == 0, err
    assert err == ""
    return figures(out)


def refused(capsys, *argv):
    code, out, err = run(capsys, *argv)
    assert code != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    return err


# BENCH FILES

def track_files(folder, amplitudes, start=5e-6, supply=True):
    t = uneven_time(60e-6, 4000, seed=7)
    columns = {"time": t}
    if supply:
        columns["v(vdd)"] = np.full_like(t, VDD)
    for k, amplitude in enumerate(amplitudes):
        vin = VDD * (1 - np.abs(2 * ((t / 20e-6 + 0.1 * k) % 1) - 1))
        error = amplitude * vin / VDD
        error[(vin < 0.1) | (vin > VDD - 0.1) | (t < start)] = 0.2
        columns[f"v(inp{k})"] = vin
        columns[f"v(out{k})"] = vin + error
    write_table(folder / "track.txt", columns)
    (folder / "track_start.txt").write_text(f"{start:g}\n")


def loop_files(folder, swap=False):
    for run_name in ("v", "i"):
        for k in (0, 1):
            level = 1 - k if swap else k
            shutil.copy(CASES / "tian" / f"loop_{run_name}{k}.txt", folder / f"loop_{run_name}{level}.txt")


def step_files(folder, tau_rise=0.5e-6, tau_fall=1.2e-6):
    t, vin, vout, low, high, _ = step_record(tau_rise, tau_fall, seed=7)
    write_table(folder / "step.txt", {"time": t, "v(inp)": vin, "v(out)": vout})
    write_table(folder / "step_ref.txt", {"inp": [1.5], "ref_lo": [low], "ref_hi": [high]})


def gmsweep_files(folder, supply=False):
    vcm = np.linspace(0, VDD, 19)
    columns = {"vcm": vcm, "gm": 40e-6 * (1 + 0.025 * (vcm - VDD / 2))}
    if supply:
        columns["v(vdd)"] = np.full_like(vcm, VDD)
    write_table(folder / "gmsweep.txt", columns)


UNTRIMMED = (4.1e-3, 3.6e-3, 3.0e-3, 2.2e-3, 1.5e-3)
TRIMMED = (0.3e-3, -0.2e-3, 0.1e-3, -0.4e-3, 0.25e-3)


def offset_files(folder, untrimmed=UNTRIMMED, trimmed=TRIMMED, codes=(40, 12, 70), high=1.76, tau=0.4e-6,
                 step=True, lines=None):
    """offset.txt with five untrimmed and five trimmed dwells (trimmed given for levels 0 to 1), and a
    first-order step from 0.1 V to 1.5 V with time constant tau in offset_step.txt."""
    levels = [0.1 + level * (VDD - 0.2) for level in (0, 0.25, 0.5, 0.75, 1)]
    order = (2, 3, 4, 1, 0)
    text = [f"vdd {VDD}", "search_retries 0", "dwell_retries 1", "slope 0.0012", "tail 0.0004", "check 0.0001",
            f"ratio_code {codes[0]}", f"cap_code {codes[1]}", f"offset_code {codes[2]}",
            f"search_high {high}", "search_low 0.0997"]
    text += [f"dwell {100 * k}u {levels[k]:.6f} {untrimmed[k]:.6e}" for k in range(5)]
    text += [f"dwell {600 + 100 * k}u {levels[j]:.6f} {trimmed[j]:.6e}" for k, j in enumerate(order)]
    text += [f"dwell_high {VDD - 0.1 + 1e-3}", "dwell_low 0.0999"]
    if lines is not None:
        text = lines(text)
    (folder / "offset.txt").write_text("\n".join(text) + "\n")
    if step:
        start = 20e-6
        t = uneven_time(600e-6, 6000, [start, start + 10e-9], seed=3)
        vin = np.interp(t, [0, start, start + 10e-9, 600e-6], [0.1, 0.1, 1.5, 1.5])
        vout = np.where(t < start, 0.1002, 1.5002 - 1.4 * np.exp(-(t - start) / tau))
        write_table(folder / "offset_step.txt", {"time": t, "v(inp)": vin, "v(out)": vout})


def code_files(folder, name, column, values):
    write_table(folder / f"{name}.txt", {"code": np.arange(len(values)), column: values})


def mode_files(folder, taus, lp_floors=None):
    corners = [10e-6, 10.01e-6, 25e-6, 25.01e-6]
    t = uneven_time(40e-6, 4000, corners, seed=7)
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD),
               "v(fast)": np.interp(t, [0, *corners, 40e-6], [0, 0, VDD, VDD, 0, 0])}
    for k, (tau_out, tau_vcs) in enumerate(taus):
        out, difference = np.full_like(t, 0.9), np.zeros_like(t)
        for edge, end, floor in ((10.005e-6, 25.005e-6, 0.0), (25.005e-6, 40e-6, (lp_floors or [0] * 9)[k])):
            inside = (t >= edge) & ((t < end) | (t == t[-1]))
            after = t[inside] - edge
            out[inside] += 0.02 * (np.exp(-after / tau_out) - np.exp(-after / 20e-9))
            difference[inside] = (0.1 * np.exp(-after / tau_vcs) + floor) - (0.1 + floor) * np.exp(-after / 20e-9)
        columns |= {f"v(out{k})": out, f"v(vcs{k})": 0.5 + difference, f"v(vcsref{k})": np.full_like(t, 0.5)}
    write_table(folder / "modeswitch.txt", columns)


def startup_files(folder, errors):
    for k, (gmloop_error, out_error) in enumerate(errors):
        t = uneven_time(100e-6, 200, seed=7 + k)
        settle = 1 - np.exp(-t / 4e-6)
        write_table(folder / f"startup{k}.txt", {
            "time": t, "v(vdd)": np.clip(t / 50e-6, 0, 1) * VDD, "v(inp)": np.full_like(t, 0.9),
            "v(out)": 0.9 * settle + out_error, "v(vcs)": 0.6 * settle + gmloop_error, "v(vcsref)": 0.6 * settle})


def tank(frequency, damping, natural=16e6, resistance=1e3):
    """Impedance of a parallel RLC tank of the given damping, negative for poles in the right half-plane."""
    x = 1j * np.asarray(frequency) / natural
    return resistance * 2 * damping * x / (x * x + 2 * damping * x + 1)


def local_files(folder, dampings=None, frequency=None):
    frequency = np.logspace(4, 9.5, 551) if frequency is None else frequency
    dampings = dampings or {}
    for node in post.LOCAL_NODES:
        columns = {"frequency": frequency}
        for k, damping in enumerate(dampings.get(node, (0.6, 0.6, 0.6))):
            columns[f"z{k}"] = tank(frequency, damping)
        write_table(folder / f"local_{node}.txt", columns)


# TRACK

@pytest.mark.parametrize("amplitudes", [[0.006, 0.003], [0.003, 0.006]])
def test_track_worst_level(capsys, tmp_path, amplitudes):
    track_files(tmp_path, amplitudes)
    found = passed(capsys, "track", "--dir", tmp_path)
    assert found == {"err_mv": pytest.approx(6 * (VDD - 0.1) / VDD, rel=2e-3)}


def test_track_supply_from_option(capsys, tmp_path):
    track_files(tmp_path, [0.004], supply=False)
    assert passed(capsys, "track", "--dir", tmp_path, "--vdd", VDD)["err_mv"] == pytest.approx(4 * 1.7 / 1.8, rel=2e-3)
    refused(capsys, "track", "--dir", tmp_path)


def test_track_supply_option_must_agree(capsys, tmp_path):
    track_files(tmp_path, [0.004])
    assert "disagrees" in refused(capsys, "track", "--dir", tmp_path, "--vdd", 1.62)
    assert passed(capsys, "track", "--dir", tmp_path, "--vdd", VDD)


def test_track_start_matters(capsys, tmp_path):
    track_files(tmp_path, [0.004])
    (tmp_path / "track_start.txt").write_text("0\n")
    assert passed(capsys, "track", "--dir", tmp_path)["err_mv"] == pytest.approx(200)


def test_track_level_with_a_missing_column(capsys, tmp_path):
    track_files(tmp_path, [0.004, 0.002])
    drop_column(tmp_path / "track.txt", "v(out1)")
    assert "v(out1)" in refused(capsys, "track", "--dir", tmp_path)


# LOOP

def test_loop_of_the_ideal_loops(capsys, tmp_path):
    loop_files(tmp_path)
    found = passed(capsys, "loop", "--dir", tmp_path, "--levels", 2)
    # level 0 has the lower GBW and gain, level 1 the lower phase margin
    assert found == {"gbw_mhz": pytest.approx(1.2461, rel=0.01), "pm_deg": pytest.approx(37.55, abs=0.5),
                     "dc_gain_db": pytest.approx(62.498, abs=0.01)}


def test_loop_levels_swapped(capsys, tmp_path):
    loop_files(tmp_path)
    plain = passed(capsys, "loop", "--dir", tmp_path, "--levels", 2)
    loop_files(tmp_path, swap=True)
    assert passed(capsys, "loop", "--dir", tmp_path, "--levels", 2) == plain


def test_loop_needs_every_level(capsys, tmp_path):
    loop_files(tmp_path)
    assert "--levels" in refused(capsys, "loop", "--dir", tmp_path)
    assert "loop_v2.txt" in refused(capsys, "loop", "--dir", tmp_path, "--levels", 3)
    assert passed(capsys, "loop", "--dir", tmp_path, "--levels", 1)["pm_deg"] > 37.55 + 1


def test_loop_files_hold_one_probe(capsys, tmp_path):
    loop_files(tmp_path)
    lines = (tmp_path / "loop_v1.txt").read_text().splitlines()
    lines[0] = lines[0].replace("i(vt1)", "v(x2)")
    (tmp_path / "loop_v1.txt").write_text("\n".join(lines) + "\n")
    assert "one column v(x...)" in refused(capsys, "loop", "--dir", tmp_path, "--levels", 2)


def test_levels_only_for_the_loops(capsys, tmp_path):
    step_files(tmp_path)
    assert "--levels" in refused(capsys, "step", "--dir", tmp_path, "--levels", 2)


def test_gmloop_reads_its_own_files(capsys, tmp_path):
    loop_files(tmp_path)
    refused(capsys, "gmloop", "--dir", tmp_path, "--levels", 2)
    for run_name in ("v", "i"):
        for k in (0, 1):
            (tmp_path / f"loop_{run_name}{k}.txt").rename(tmp_path / f"gmloop_{run_name}{k}.txt")
    assert passed(capsys, "gmloop", "--dir", tmp_path, "--levels", 2)["pm_deg"] == pytest.approx(37.55, abs=0.5)


def test_loop_runs_must_share_frequencies(capsys, tmp_path):
    loop_files(tmp_path)
    lines = (tmp_path / "loop_i1.txt").read_text().splitlines()
    (tmp_path / "loop_i1.txt").write_text("\n".join(lines[:-1]) + "\n")
    assert "different frequencies" in refused(capsys, "loop", "--dir", tmp_path, "--levels", 2)


def test_loop_with_positive_feedback(capsys, tmp_path):
    frequency = np.logspace(1, 8, 50)
    s = 2j * np.pi * frequency
    gain = -1e3 / (1 + s / (2 * np.pi * 1e3))
    # probe quantities of a unilateral loop with equal impedance on both sides, where T = a / 2
    a = 2 * gain
    write_table(tmp_path / "loop_v0.txt", {"frequency": frequency, "v(x)": -1 / (a + 2), "i(vt)": -1 / (a + 2)})
    write_table(tmp_path / "loop_i0.txt", {"frequency": frequency, "v(x)": 1 / (a + 2), "i(vt)": -(a + 1) / (a + 2)})
    assert "not near 0" in refused(capsys, "loop", "--dir", tmp_path, "--levels", 1)


# STEP

def test_step_of_the_first_order_case(capsys, tmp_path):
    for name in ("step.txt", "step_ref.txt"):
        shutil.copy(CASES / "step" / name, tmp_path)
    found = passed(capsys, "step", "--dir", tmp_path)
    assert found == {"settle_us": pytest.approx(1.3776, rel=0.03), "settled_rise": 1,
                     "settle_fall_us": pytest.approx(1.5963, rel=0.03), "settled_fall": 1}


def test_step_rise_and_fall_are_not_swapped(capsys, tmp_path):
    step_files(tmp_path)
    found = passed(capsys, "step", "--dir", tmp_path)
    assert found["settle_us"] == pytest.approx(0.5 * math.log(1000) - 1e-4, rel=2e-3)
    assert found["settle_fall_us"] == pytest.approx(1.2 * math.log(1000) - 1e-4, rel=2e-3)


def test_step_unsettled(capsys, tmp_path):
    step_files(tmp_path, tau_fall=3e-6)
    found = passed(capsys, "step", "--dir", tmp_path)
    assert found["settled_rise"] == 1 and found["settled_fall"] == 0
    assert found["settle_fall_us"] == pytest.approx(13 - 1e-4, rel=1e-5)


def test_step_band_option(capsys, tmp_path):
    step_files(tmp_path)
    found = passed(capsys, "step", "--dir", tmp_path, "--band-mv", 10)
    assert found["settle_us"] == pytest.approx(0.5 * math.log(1.388 / 0.01) - 1e-4, rel=2e-3)
    assert "step bench only" in refused(capsys, "track", "--dir", tmp_path, "--band-mv", 10)


def test_step_reference_must_be_one_row(capsys, tmp_path):
    step_files(tmp_path)
    write_table(tmp_path / "step_ref.txt", {"inp": [1.5, 1.5], "ref_lo": [0.1, 0.1], "ref_hi": [1.5, 1.5]})
    assert "2 rows" in refused(capsys, "step", "--dir", tmp_path)


# GM SWEEP

def test_gmsweep(capsys, tmp_path):
    gmsweep_files(tmp_path)
    found = passed(capsys, "gmsweep", "--dir", tmp_path)
    assert found == {"gm_var_pct": pytest.approx(2.25, rel=1e-5), "gm_mid_us": pytest.approx(40, rel=1e-6)}
    assert passed(capsys, "gmsweep", "--dir", tmp_path, "--vdd", VDD) == found
    assert "not at VDD" in refused(capsys, "gmsweep", "--dir", tmp_path, "--vdd", 1.98)


def test_gmsweep_supply_column(capsys, tmp_path):
    gmsweep_files(tmp_path, supply=True)
    assert passed(capsys, "gmsweep", "--dir", tmp_path)["gm_var_pct"] == pytest.approx(2.25, rel=1e-5)
    assert "disagrees" in refused(capsys, "gmsweep", "--dir", tmp_path, "--vdd", 1.62)


# OFFSET AND TRIM

def test_offset(capsys, tmp_path):
    offset_files(tmp_path)
    found = passed(capsys, "offset", "--dir", tmp_path)
    for level, untrimmed, trimmed in zip((0, 25, 50, 75, 100), UNTRIMMED, TRIMMED):
        assert found[f"vos_l{level}_mv"] == pytest.approx(1000 * untrimmed)
        assert found[f"trim_l{level}_mv"] == pytest.approx(1000 * trimmed)
    assert found["trim_worst_mv"] == pytest.approx(0.4)
    assert (found["ratio_code"], found["cap_code"], found["offset_code"], found["code_margin"]) == (40, 12, 70, 12)
    assert found["settle_trim_us"] == pytest.approx(0.4 * math.log(1000), rel=2e-3)
    assert found["settled_trim"] == 1
    assert (found["search_slope_mv_per_v"], found["search_tail_mv"], found["search_check_mv"]) == pytest.approx((1.2, 0.4, 0.1))
    assert found["retries"] == 1


@pytest.mark.parametrize("trimmed", [(1.7e-3, 0, 0, -0.2e-3, 0), (0, 0.2e-3, 0, 0, -1.7e-3)])
def test_offset_trimmed_worst_either_end(capsys, tmp_path, trimmed):
    offset_files(tmp_path, trimmed=trimmed)
    assert passed(capsys, "offset", "--dir", tmp_path)["trim_worst_mv"] == pytest.approx(1.7)


@pytest.mark.parametrize("codes, margin", [((0, 16, 64), 0), ((32, 31, 64), 0), ((32, 16, 126), 1)])
def test_offset_code_margin(capsys, tmp_path, codes, margin):
    offset_files(tmp_path, codes=codes)
    assert passed(capsys, "offset", "--dir", tmp_path)["code_margin"] == margin


def test_offset_slow_step(capsys, tmp_path):
    offset_files(tmp_path, tau=4e-6)
    found = passed(capsys, "offset", "--dir", tmp_path)
    assert found["settle_trim_us"] == pytest.approx(4 * math.log(1000), rel=2e-3)


def test_offset_false_operating_point(capsys, tmp_path):
    offset_files(tmp_path, high=360)
    assert "360 V" in refused(capsys, "offset", "--dir", tmp_path)


@pytest.mark.parametrize("lines, words", [
    (lambda text: [line for line in text if not line.startswith("cap_code")], "cap_code"),
    (lambda text: text + ["cap_code 3"], "cap_code"),
    (lambda text: [line.replace("offset_code 70", "offset_code -2064") for line in text], "offset_code"),
    (lambda text: [line.replace("ratio_code 40", "ratio_code 40.5") for line in text], "ratio_code"),
    (lambda text: [line.replace(" 0.500000 ", " 0.700000 ") for line in text], "dwell 2"),
    (lambda text: [line for line in text if not line.startswith("dwell 900u")], "dwells"),
    (lambda text: [line.replace("slope 0.0012", "slope nan") for line in text], None),
    (lambda text: [line.replace("vdd 1.8", "vdd") for line in text], "no value"),
    (lambda text: text + ["gain 3"], "gain"),
])
def test_offset_broken_record(capsys, tmp_path, lines, words):
    offset_files(tmp_path, lines=lines)
    message = refused(capsys, "offset", "--dir", tmp_path)
    assert words is None or words in message


def test_offset_missing_step(capsys, tmp_path):
    offset_files(tmp_path, step=False)
    assert "offset_step.txt is missing" in refused(capsys, "offset", "--dir", tmp_path)


def test_offset_supply(capsys, tmp_path):
    offset_files(tmp_path)
    assert "disagrees" in refused(capsys, "offset", "--dir", tmp_path, "--vdd", 1.2)


def untrimmed_files(folder, untrimmed=UNTRIMMED, high=1.7, lines=None):
    levels = [0.1 + level * (VDD - 0.2) for level in (0, 0.25, 0.5, 0.75, 1)]
    text = [f"vdd {VDD}", "dwell_retries 0"]
    text += [f"dwell {50 + 310 * k}u {levels[k]:.6f} {untrimmed[k]:.6e}" for k in range(5)]
    text += [f"dwell_high {high}", "dwell_low 0.0948"]
    if lines is not None:
        text = lines(text)
    (folder / "untrimmed.txt").write_text("\n".join(text) + "\n")


def test_untrimmed(capsys, tmp_path):
    untrimmed_files(tmp_path)
    found = passed(capsys, "untrimmed", "--dir", tmp_path)
    assert [found[f"vos_l{level}_mv"] for level in (0, 25, 50, 75, 100)] == pytest.approx([4.1, 3.6, 3.0, 2.2, 1.5])
    assert found["retries"] == 0


@pytest.mark.parametrize("lines, words", [
    (lambda text: text[:-3] + text[-2:], "4 dwells"),
    (lambda text: [line.replace("0.500000", "0.600000") for line in text], "level 0.25"),
    (lambda text: text + ["trim_code 3"], "trim_code"),
    (lambda text: [line for line in text if not line.startswith("dwell_low")], "dwell_low"),
])
def test_untrimmed_broken_record(capsys, tmp_path, lines, words):
    untrimmed_files(tmp_path, lines=lines)
    assert words in refused(capsys, "untrimmed", "--dir", tmp_path)


def test_untrimmed_false_operating_point(capsys, tmp_path):
    untrimmed_files(tmp_path, high=27.3)
    assert "27.3 V" in refused(capsys, "untrimmed", "--dir", tmp_path)


SUPPLY_TOP = """.subckt bucor_open inp out ib vdd vss
xa inp mid ib vdd vss bucor_first
xb mid out ib vdd vss bucor_second
.ends bucor_open
.subckt bucor inp out ib vdd vss
xcore inp out ib vdd vss bucor_open
.ends bucor
"""
SUPPLY_DECK = "xdut inp out ibias vdd vss vdd_first vdd_second bucor_metered\n"


def supply_files(root, blocks=(("first", 60.0), ("second", 25.2)), total=85.2, deck=SUPPLY_DECK, built=True):
    (root / "cells").mkdir(exist_ok=True)
    (root / "cells" / "bucor.spice").write_text(SUPPLY_TOP)
    if built:
        supplies.main([str(root / "cells" / "bucor.spice"), str(root / "build" / "supply" / "bucor_metered.spice")])
    run = root / "run"
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text("* supply\n" + deck)
    text = [f"idd {total}"] + [f"block {name} {current}" for name, current in blocks]
    (run / "supply.txt").write_text("\n".join(text) + "\n")
    return run


def test_supply_by_block(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    run = supply_files(tmp_path)
    assert passed(capsys, "supply", "--dir", run) == {"idd_first_ua": 60.0, "idd_second_ua": 25.2}


@pytest.mark.parametrize("change, words", [
    ({"total": 85.35}, "85.2 uA in all, the supply 85.35 uA"),
    ({"blocks": (("first", 60.0),), "total": 60.0}, "supply.txt meters first, the leaves are first second"),
    ({"blocks": (("first", 60.0), ("first", 25.2))}, "the leaves are"),
    ({"deck": SUPPLY_DECK.replace("vdd_first vdd_second", "vdd_second vdd_first")}, "vdd_first of xdut is on"),
    ({"deck": SUPPLY_DECK.replace(" vdd_second", "")}, "xdut places bucor_metered on 6 nets"),
    ({"built": False}, "bucor_metered.spice is missing"),
])
def test_supply_refused(capsys, monkeypatch, tmp_path, change, words):
    monkeypatch.chdir(tmp_path)
    run = supply_files(tmp_path, **change)
    assert words in refused(capsys, "supply", "--dir", run)


def test_supply_netlist_behind_the_cells(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    run = supply_files(tmp_path)
    (tmp_path / "cells" / "bucor.spice").write_text(SUPPLY_TOP.replace("xb mid out", "xb mid out2"))
    assert "run make netlists" in refused(capsys, "supply", "--dir", run)


def test_trim_offset_steps(capsys, tmp_path):
    code_files(tmp_path, "trim_offset", "error", 0.42e-3 * (np.arange(128) - 64))
    assert passed(capsys, "trim_offset", "--dir", tmp_path) == {"lsb_mv": pytest.approx(0.42), "step_error": pytest.approx(0, abs=1e-9)}


def test_trim_offset_swapped_bits(capsys, tmp_path):
    codes = np.arange(128)
    swapped = codes ^ (((codes >> 4) ^ (codes >> 5)) & 1) * 0b110000
    code_files(tmp_path, "trim_offset", "error", 0.42e-3 * (swapped - 64))
    assert passed(capsys, "trim_offset", "--dir", tmp_path)["step_error"] > 1


def test_trim_ratio_slope(capsys, tmp_path):
    codes = np.arange(64)
    write_table(tmp_path / "trim_ratio.txt", {"code": codes, "difference": 1e-4 * (codes - 32),
                                              "input": np.full(64, 1.7), "vfb": np.full(64, 0.2)})
    found = passed(capsys, "trim_ratio", "--dir", tmp_path)
    assert found == {"lsb_mv_per_v": pytest.approx(0.3), "step_error": pytest.approx(0, abs=1e-9)}


def test_trim_cap_out_of_order(capsys, tmp_path):
    write_table(tmp_path / "trim_cap.txt", {"code": [0, 2, 1, 3], "difference": [0, 1, 2, 3]})
    assert "in order" in refused(capsys, "trim_cap", "--dir", tmp_path)


# MODE SWITCH

@pytest.mark.parametrize("taus", [[(1e-6, 0.3e-6), (0.2e-6, 0.4e-6)], [(0.2e-6, 0.4e-6), (1e-6, 0.3e-6)]])
def test_modeswitch_worst_level(capsys, tmp_path, taus):
    mode_files(tmp_path, taus)
    found = passed(capsys, "modeswitch", "--dir", tmp_path)
    expected = 1e6 * 1e-6 * math.log(0.02 / (1e-3 * VDD))
    assert found == {"to_fast_us": pytest.approx(expected, rel=3e-3), "settled_fast": 1,
                     "to_lp_us": pytest.approx(expected, rel=3e-3), "settled_lp": 1}


@pytest.mark.parametrize("floors", [[0.02, 0.0], [0.0, 0.02]])
def test_modeswitch_unsettled_level(capsys, tmp_path, floors):
    mode_files(tmp_path, [(0.5e-6, 0.5e-6), (0.5e-6, 0.5e-6)], floors)
    found = passed(capsys, "modeswitch", "--dir", tmp_path)
    assert found["settled_fast"] == 1 and found["settled_lp"] == 0
    assert found["to_lp_us"] == pytest.approx(40 - 25.005, rel=1e-6)
    assert found["to_fast_us"] == pytest.approx(0.5 * math.log(0.02 / (1e-3 * VDD)), rel=3e-3)


# STARTUP

@pytest.mark.parametrize("errors", [[(0.004, -0.002), (0.001, 0.007)], [(0.001, 0.007), (-0.004, -0.002)]])
def test_startup_worst_level(capsys, tmp_path, errors):
    startup_files(tmp_path, errors)
    found = passed(capsys, "startup", "--dir", tmp_path, "--levels", 2)
    assert found == {"gmloop_err_mv": pytest.approx(4, abs=1e-3), "out_err_mv": pytest.approx(7, abs=1e-3)}


def test_startup_needs_every_level(capsys, tmp_path):
    startup_files(tmp_path, [(0.001, 0.001), (0.002, 0.003)])
    assert "--levels" in refused(capsys, "startup", "--dir", tmp_path)
    assert "startup2.txt" in refused(capsys, "startup", "--dir", tmp_path, "--levels", 3)


# LOCAL LOOPS

def test_local_of_the_tank_case(capsys, tmp_path):
    for node in post.LOCAL_NODES:
        shutil.copy(CASES / "local" / f"local_{node}.txt", tmp_path)
    found = passed(capsys, "local", "--dir", tmp_path)
    assert found == {"damping": pytest.approx(0.2, rel=0.02), "ring_mhz": pytest.approx(15.92, rel=0.02),
                     "damping_out": pytest.approx(0.3, rel=0.02), "damping_dp": pytest.approx(0.35, rel=0.02),
                     "damping_ns1": pytest.approx(0.2, rel=0.02), "damping_pg": pytest.approx(0.25, rel=0.02),
                     "damping_ng": pytest.approx(0.8, rel=0.02)}


@pytest.mark.parametrize("dampings, node", [
    ({"out": (0.5, 0.25, 0.5), "ng": (0.5, 0.5, 0.35)}, "out"),
    ({"out": (0.5, 0.35, 0.5), "ng": (0.5, 0.5, 0.25)}, "ng"),
])
def test_local_worst_node_and_level(capsys, tmp_path, dampings, node):
    local_files(tmp_path, dampings)
    found = passed(capsys, "local", "--dir", tmp_path)
    assert found["damping"] == pytest.approx(0.25, rel=0.02)
    assert found[f"damping_{node}"] == pytest.approx(0.25, rel=0.02)
    assert found["damping_dp"] == pytest.approx(0.6, rel=0.02)


def test_local_growing_ring_is_negative(capsys, tmp_path):
    local_files(tmp_path, {"pg": (0.5, -0.1, 0.3)})
    found = passed(capsys, "local", "--dir", tmp_path)
    assert found["damping"] == pytest.approx(-0.1, rel=0.05)
    assert found["damping_pg"] == found["damping"]


def test_local_files_must_share_frequencies(capsys, tmp_path):
    local_files(tmp_path)
    (tmp_path / "other").mkdir()
    local_files(tmp_path / "other", frequency=np.logspace(4, 9.5, 552))
    shutil.copy(tmp_path / "other" / "local_ns1.txt", tmp_path)
    assert "different frequencies" in refused(capsys, "local", "--dir", tmp_path)


def test_local_needs_a_fine_sweep(capsys, tmp_path):
    local_files(tmp_path, frequency=np.logspace(4, 9.5, 56))
    assert "too far apart" in refused(capsys, "local", "--dir", tmp_path)


# BROKEN INPUTS

def drop_column(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    keep = [i for i, word in enumerate(rows[0]) if word != name]
    path.write_text("\n".join(" " + " ".join(row[i] for i in keep) for row in rows) + "\n")


def insert_text(path, name):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + ["Warning: singular matrix"] + lines[4:]) + "\n")


def put_nan(path, name):
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    words = lines[3].split()
    words[column] = "nan"
    lines[3] = " " + " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def cut_rows(path, name):
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")


def remove(path, name):
    path.unlink()


BENCH_FILES = {
    "track": (lambda folder: track_files(folder, [0.004, 0.002]), "track.txt", "v(out0)", []),
    "loop": (loop_files, "loop_i1.txt", "i(vt1)", ["--levels", 2]),
    "step": (step_files, "step.txt", "v(out)", []),
    "gmsweep": (gmsweep_files, "gmsweep.txt", "gm", []),
    "modeswitch": (lambda folder: mode_files(folder, [(1e-6, 1e-6), (1e-6, 1e-6)]), "modeswitch.txt", "v(vcsref1)",
                   []),
    "startup": (lambda folder: startup_files(folder, [(0.001, 0.001)]), "startup0.txt", "v(vcs)", ["--levels", 1]),
    "local": (local_files, "local_dp.txt", "z1", []),
}


@pytest.mark.parametrize("bench", sorted(BENCH_FILES))
@pytest.mark.parametrize("damage", [remove, drop_column, insert_text, put_nan, cut_rows])
def test_broken_inputs_give_no_figure(capsys, tmp_path, bench, damage):
    make, name, column, options = BENCH_FILES[bench]
    make(tmp_path)
    assert passed(capsys, bench, "--dir", tmp_path, *options)
    damage(tmp_path / name, column)
    refused(capsys, bench, "--dir", tmp_path, *options)


@pytest.mark.parametrize("name", ["track_start.txt", "step_ref.txt"])
def test_missing_side_files(capsys, tmp_path, name):
    track_files(tmp_path, [0.004])
    step_files(tmp_path)
    (tmp_path / name).unlink()
    bench = name.split("_")[0]
    assert name in refused(capsys, bench, "--dir", tmp_path)


def test_missing_record(capsys, tmp_path):
    assert "offset.txt is missing" in refused(capsys, "offset", "--dir", tmp_path)


# COMMAND LINE

def command(*argv, folder=None, cwd=ROOT):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "bucor.post", *map(str, argv)], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_reads_signoff_dir(tmp_path):
    gmsweep_files(tmp_path)
    done = command("gmsweep", folder=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "gm_var_pct = 2.25\ngm_mid_us = 40\n"
    assert done.stderr == ""


def test_command_dir_overrides_signoff_dir(tmp_path):
    (tmp_path / "run").mkdir()
    gmsweep_files(tmp_path / "run")
    done = command("gmsweep", "--dir", tmp_path / "run", folder=tmp_path)
    assert (done.returncode, done.stdout) == (0, "gm_var_pct = 2.25\ngm_mid_us = 40\n")


def test_command_fails_on_a_broken_run(tmp_path):
    offset_files(tmp_path, high=360)
    done = command("offset", folder=tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("post offset: false operating point") and done.stderr.count("\n") == 1


def test_command_needs_a_folder(capsys, monkeypatch, tmp_path):
    done = command("track")
    assert done.returncode != 0 and done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr and done.stderr.count("\n") == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert "does not exist" in refused(capsys, "track")


def test_command_rejects_an_unknown_bench(tmp_path):
    done = command("nokit", folder=tmp_path)
    assert done.returncode == 2 and done.stdout == ""
    assert "invalid choice: 'nokit'" in done.stderr and done.stderr.count("\n") == 1


@pytest.mark.parametrize("argv", [["track", "--vdd", "nan"], ["track", "--vdd", "-1"], ["step", "--band-mv", "x"], []])
def test_command_line_errors(capsys, argv):
    with pytest.raises(SystemExit) as exit:
        post.main(argv)
    out, err = capsys.readouterr()
    assert exit.value.code == 2 and out == ""
    assert err.count("\n") == 1


# BURST

def logic_level(t, edges):
    """0 V until the first edge, then toggling between 0 V and VDD at each edge, with 1 ns ramps."""
    times, values, level = [0.0], [0.0], 0.0
    for edge in edges:
        times += [edge, edge + 1e-9]
        values += [level, VDD - level]
        level = VDD - level
    return np.interp(t, times + [t[-1] + 1e-9], values + [level])


def burst_files(folder, bursts=2, offsets=(0.0005, -0.0003, 0.0008), fast_error=0.0, ready=True,
                ready_in_fast=True):
    # Ready after reset at 3 us, then each burst as the controller runs it: fast and the
    # fall of ready together, ready 1.2 us later, ready a cycle ahead of fast on the way
    # back, ready again 2.75 us after fast.
    end = 3e-6 + 7e-6 * max(bursts, 1) + 1e-6
    fast_edges, ready_edges = [], [3e-6]
    for i in range(bursts):
        start = 4e-6 + 7e-6 * i
        fast_edges += [start, start + 4e-6 + 50e-9]
        if ready_in_fast:
            ready_edges += [start, start + 1.2e-6, start + 4e-6, start + 4e-6 + 50e-9 + 2.75e-6]
        else:
            ready_edges += [start, start + 4e-6 + 50e-9 + 2.75e-6]
    if not ready:
        ready_edges = []
    corners = [edge + ramp for edge in fast_edges + ready_edges for ramp in (0, 1e-9)]
    t = uneven_time(end, 6000, corners, seed=7)
    fast = logic_level(t, fast_edges)
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(fast)": fast, "v(ready)": logic_level(t, ready_edges)}

    # a mode-change transient that has died out before ready rises
    kick = np.zeros_like(t)
    for edge in fast_edges:
        after = t > edge
        kick[after] += 0.05 * np.exp(-(t[after] - edge) / 0.1e-6)
    for k, (level, offset) in enumerate(zip((0.1, VDD / 2, VDD - 0.1), offsets)):
        error = offset + kick + (fast_error * fast / VDD if k == 1 else 0)
        columns |= {f"v(inp{k})": np.full_like(t, level), f"v(out{k})": level + error}
    write_table(folder / "burst.txt", columns)


def test_burst_worst_level_while_ready(capsys, tmp_path):
    burst_files(tmp_path)
    assert passed(capsys, "burst", "--dir", tmp_path) == {"err_mv": pytest.approx(0.8, rel=1e-3)}


def test_burst_error_in_fast_mode(capsys, tmp_path):
    burst_files(tmp_path, fast_error=0.0015)
    assert passed(capsys, "burst", "--dir", tmp_path) == {"err_mv": pytest.approx(1.2, rel=1e-3)}


def test_burst_single_sample_counts(capsys, tmp_path):
    burst_files(tmp_path)
    lines = (tmp_path / "burst.txt").read_text().splitlines()
    names = lines[0].split()
    row = next(i for i, line in enumerate(lines[1:], 1) if 5.5e-6 < float(line.split()[0]) < 6e-6)
    words = lines[row].split()
    words[names.index("v(out2)")] = f"{float(words[names.index('v(inp2)')]) - 0.003:.8e}"
    lines[row] = " " + " ".join(words)
    (tmp_path / "burst.txt").write_text("\n".join(lines) + "\n")
    assert passed(capsys, "burst", "--dir", tmp_path)["err_mv"] == pytest.approx(3, rel=1e-6)


def test_burst_ready_never_rises(capsys, tmp_path):
    burst_files(tmp_path, ready=False)
    assert "never rises" in refused(capsys, "burst", "--dir", tmp_path)


def test_burst_needs_two_bursts(capsys, tmp_path):
    burst_files(tmp_path, bursts=1)
    assert "fewer than two bursts" in refused(capsys, "burst", "--dir", tmp_path)


def test_burst_fast_without_ready(capsys, tmp_path):
    burst_files(tmp_path, ready_in_fast=False)
    assert "fewer than two bursts" in refused(capsys, "burst", "--dir", tmp_path)


@pytest.mark.parametrize("column", ["v(ready)", "v(fast)", "v(inp0)", "v(out2)"])
def test_burst_missing_column(capsys, tmp_path, column):
    burst_files(tmp_path)
    drop_column(tmp_path / "burst.txt", column)
    assert column in refused(capsys, "burst", "--dir", tmp_path)


@pytest.mark.parametrize("damage", [remove, insert_text, put_nan, cut_rows])
def test_burst_broken_table(capsys, tmp_path, damage):
    burst_files(tmp_path)
    assert passed(capsys, "burst", "--dir", tmp_path)
    damage(tmp_path / "burst.txt", "v(out1)")
    refused(capsys, "burst", "--dir", tmp_path)


# THD

def tone_files(folder, hd2_db=-90.0, hd3_db=-100.0, source_hd3_db=-120.0, periods=16, per_period=256,
               closed=True, tone=1e3, step_error=0.0, lines=None):
    """thd.txt of a 1.4 Vpp tone around VDD/2 as linearize leaves it, and thd_tone.txt."""
    count = periods * per_period + (1 if closed else 0)
    t = 2e-3 + np.arange(count) * (1 + step_error) / (tone * per_period)
    phase = 2 * np.pi * tone * (t - 2e-3)
    vin = VDD / 2 + 0.7 * np.sin(phase) + 0.7 * 10 ** (source_hd3_db / 20) * np.sin(3 * phase + 0.4)
    vout = (VDD / 2 + 0.003 + 0.7 * np.sin(phase - 0.01) + 0.7 * 10 ** (hd2_db / 20) * np.cos(2 * phase + 0.3)
            + 0.7 * 10 ** (hd3_db / 20) * np.sin(3 * phase + 1.1))
    write_table(folder / "thd.txt", {"time": t, "v(inp)": vin, "v(out)": vout})
    text = [f"tone {tone:g}", f"periods {periods}"]
    if lines is not None:
        text = lines(text)
    (folder / "thd_tone.txt").write_text("\n".join(text) + "\n")


@pytest.mark.parametrize("closed", [True, False])
@pytest.mark.parametrize("periods, per_period", [(16, 256), (5, 100)])
def test_thd_of_a_known_tone(capsys, tmp_path, closed, periods, per_period):
    tone_files(tmp_path, periods=periods, per_period=per_period, closed=closed)
    found = passed(capsys, "thd", "--dir", tmp_path)
    assert found == {"thd_db": pytest.approx(10 * math.log10(1e-9 + 1e-10), abs=0.1),
                     "hd2_db": pytest.approx(-90, abs=0.1), "hd3_db": pytest.approx(-100, abs=0.1),
                     "source_thd_db": pytest.approx(-120, abs=0.1)}


def test_thd_harmonics_are_not_swapped(capsys, tmp_path):
    tone_files(tmp_path, hd2_db=-110, hd3_db=-85)
    found = passed(capsys, "thd", "--dir", tmp_path)
    assert (found["hd2_db"], found["hd3_db"]) == (pytest.approx(-110, abs=0.1), pytest.approx(-85, abs=0.1))


def test_thd_record_must_be_coherent(capsys, tmp_path):
    tone_files(tmp_path, step_error=2e-3)
    assert "16 whole periods" in refused(capsys, "thd", "--dir", tmp_path)


def test_thd_needs_a_fixed_step(capsys, tmp_path):
    tone_files(tmp_path)
    table = (tmp_path / "thd.txt").read_text().splitlines()
    words = table[100].split()
    words[0] = f"{float(words[0]) + 1e-7:.12e}"
    table[100] = " " + " ".join(words)
    (tmp_path / "thd.txt").write_text("\n".join(table) + "\n")
    assert "fixed time step" in refused(capsys, "thd", "--dir", tmp_path)


def test_thd_needs_samples_for_ten_harmonics(capsys, tmp_path):
    tone_files(tmp_path, per_period=16)
    assert "too few for harmonic 10" in refused(capsys, "thd", "--dir", tmp_path)


@pytest.mark.parametrize("lines, words", [
    (lambda text: ["tone 2000", "periods 32"], "bin 16"),
    (lambda text: ["tone 1000", "periods 15"], "15 whole periods"),
    (lambda text: ["tone 1000", "periods 16.5"], "whole number"),
    (lambda text: ["tone -1000", "periods 16"], "positive tone"),
    (lambda text: ["tone 1000"], "periods"),
    (lambda text: ["tone 1000", "periods x"], "periods"),
    (lambda text: [], "empty"),
])
def test_thd_broken_tone_file(capsys, tmp_path, lines, words):
    tone_files(tmp_path, lines=lines)
    assert words in refused(capsys, "thd", "--dir", tmp_path)


@pytest.mark.parametrize("damage", [remove, drop_column, insert_text, put_nan, cut_rows])
def test_thd_broken_record(capsys, tmp_path, damage):
    tone_files(tmp_path)
    assert passed(capsys, "thd", "--dir", tmp_path)
    damage(tmp_path / "thd.txt", "v(out)")
    refused(capsys, "thd", "--dir", tmp_path)


def test_thd_missing_tone_file(capsys, tmp_path):
    tone_files(tmp_path)
    (tmp_path / "thd_tone.txt").unlink()
    assert "thd_tone.txt is missing" in refused(capsys, "thd", "--dir", tmp_path)


def test_thd_command_fails_on_a_missing_record(tmp_path):
    done = command("thd", folder=tmp_path)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("post thd: thd.txt is missing") and done.stderr.count("\n") == 1
