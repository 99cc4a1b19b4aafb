import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bucor import measure
from bucor.measure import MeasurementError
from bucor.waveforms import read_raw, read_table
from synthetic import step_record, uneven_time

CASES = Path(__file__).parent / "cases"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+.\deE]+?)(meg|[tgkmunpf])?", word.lower())
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def deck_parameters(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            found |= {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}
    return found


# EDGES AND WINDOWS

def test_crossings_interpolate_both_directions():
    x = np.array([0.0, 1.0, 1.5, 4.0])
    y = np.array([0.0, 2.0, 2.0, -3.0])
    assert measure.crossings(x, y, 1.0) == [(0.5, True), (2.0, False)]


def test_time_mean_weights_by_time():
    t = np.concatenate((np.linspace(0, 1, 1000, endpoint=False), np.linspace(1, 10, 10)))
    assert np.mean(t) < 1
    assert measure.time_mean(t, t.copy(), 0.0, 10.0) == pytest.approx(5.0, rel=1e-12)
    assert measure.time_mean(t, t.copy(), 2.5, 6.0) == pytest.approx(4.25, rel=1e-12)
    t = uneven_time(10.0, 400)
    assert measure.time_mean(t, t ** 2, 2.0, 6.0) == pytest.approx(52 / 3, rel=1e-3)


def test_time_mean_needs_a_window():
    with pytest.raises(MeasurementError):
        measure.time_mean(np.arange(5.0), np.arange(5.0), 3.0, 3.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential(sign):
    t = uneven_time(10e-6, 3000)
    tau, start = 1e-6, 1e-6
    y = np.where(t < start, 0.0, 1.0 - np.exp(-(t - start) / tau)) * sign
    time, settled = measure.settling(t, y, sign * 1.0, 1e-3, start, 10e-6)
    assert settled
    assert time == pytest.approx(tau * math.log(1000), rel=2e-3)


def test_settling_past_the_window_gives_its_length():
    t = uneven_time(10e-6, 3000)
    y = 1.0 - np.exp(-t / 2e-6)
    assert measure.settling(t, y, 1.0, 1e-3, 0.0, 8e-6) == (8e-6, False)
    assert measure.settling(t, np.ones_like(t), 1.0, 1e-3, 1e-6, 8e-6) == (0.0, True)


def test_settling_ignores_the_next_segment():
    t = np.arange(11.0)
    y = np.where(t > 5, 1.0, 0.0)
    assert measure.settling(t, y, 0.0, 0.01, 0.5, 5.5) == (0.0, True)
    assert measure.settling(t, y, 1.0, 0.01, 5.5, 10.0) == (pytest.approx(0.49), True)


def test_check_time():
    with pytest.raises(MeasurementError, match="too few"):
        measure.check_time(np.arange(5.0))
    with pytest.raises(MeasurementError, match="backwards"):
        measure.check_time(np.array([0, 1, 2, 3, 2, 5, 6, 7, 8, 9.0]))


# TRACKING

def test_tracking_error_of_a_triangle():
    vdd = 1.8
    t = uneven_time(40e-6, 5000)
    vin = vdd * (1 - np.abs(2 * (t / 20e-6 % 1) - 1))
    error = 0.004 * vin / vdd                       # 4 mV at the top of the window, 0.4 mV at its bottom
    error[vin < 0.1] = 0.05                         # outside the window near the rails
    error[t < 5e-6] = 0.09                          # before the start
    err = measure.tracking_error(t, vin, vin + error, np.full_like(t, vdd), 5e-6)
    assert err == pytest.approx(0.004 * (vdd - 0.1) / vdd, rel=2e-3)
    assert measure.tracking_error(t, vin, vin - error, np.full_like(t, vdd), 5e-6) == pytest.approx(err)


def test_tracking_needs_samples_in_the_window():
    t = uneven_time(1e-6, 100)
    with pytest.raises(MeasurementError, match="only 0 samples"):
        measure.tracking_error(t, np.full_like(t, 0.05), np.zeros_like(t), np.full_like(t, 1.8), 0.0)


# LOOP GAIN

def two_port_probe(y):
    # The quantities that the probe reads, for a network of admittance matrix y between D (1) and x (2).
    y11, y12, y21, y22 = y[0, 0], y[0, 1], y[1, 0], y[1, 1]
    total = y11 + y12 + y21 + y22
    v_voltage = -(y11 + y21) / total
    i_voltage = -(y11 * (v_voltage + 1) + y12 * v_voltage)
    v_current = 1 / total
    i_current = -(y11 + y12) / total
    return v_voltage, i_voltage, v_current, i_current


def test_tian_of_a_bilateral_two_port_in_either_orientation():
    rng = np.random.default_rng(3)
    for _ in range(20):
        y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        expected = (y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1])
        assert measure.tian_loop_gain(*two_port_probe(y)) == pytest.approx(expected, rel=1e-9)
        assert measure.tian_loop_gain(*two_port_probe(y[::-1, ::-1])) == pytest.approx(expected, rel=1e-9)


def case_loop(k):
    parameters = deck_parameters(CASES / "tian" / "loop.sp")
    voltage_run = read_table(CASES / "tian" / f"loop_v{k}.txt")
    current_run = read_table(CASES / "tian" / f"loop_i{k}.txt")
    return parameters, voltage_run, current_run


def analytic_loop(parameters, k):
    p = parameters
    beta = p["rf2"] / (p["rf1"] + p["rf2"])

    def gain(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        amplifier = p["a0"] / ((1 + s / (2 * np.pi * p["f1"])) * (1 + s / (2 * np.pi * p["f2"])))
        load = 1 / (1 / p[f"rl{k}"] + s * p[f"cl{k}"] + 1 / (p["rf1"] + p["rf2"]))
        return amplifier * beta * load / (load + p["ro"])
    return gain


@pytest.mark.parametrize("k", ["0", "1"])
def test_tian_matches_the_ideal_loop_run_in_ngspice(k):
    parameters, voltage_run, current_run = case_loop(k)
    frequency = voltage_run.real("frequency")
    measured = measure.tian_loop_gain(voltage_run.complex(f"v(x{k})"), voltage_run.complex(f"i(vt{k})"),
                                      current_run.complex(f"v(x{k})"), current_run.complex(f"i(vt{k})"))
    expected = analytic_loop(parameters, k)(frequency)
    assert np.max(np.abs(measured / expected - 1)) < 1e-4

    # the voltage ratio alone misses the loading of ro by the load, by 20 % even at low frequency
    v_voltage = voltage_run.complex(f"v(x{k})")
    voltage_only = -(v_voltage + 1) / v_voltage
    assert abs(voltage_only[0] / expected[0] - 1) > 0.1


@pytest.mark.parametrize("k", ["0", "1"])
def test_loop_figures_of_the_ideal_loop(k):
    parameters, voltage_run, current_run = case_loop(k)
    gain = analytic_loop(parameters, k)
    crossing = brentq(lambda f: abs(gain(f)) - 1, 1e3, 1e9)
    margin = 180 + math.degrees(np.angle(gain(crossing)))
    measured = measure.loop_figures(voltage_run.real("frequency"), measure.tian_loop_gain(
        voltage_run.complex(f"v(x{k})"), voltage_run.complex(f"i(vt{k})"),
        current_run.complex(f"v(x{k})"), current_run.complex(f"i(vt{k})")))
    assert measured[0] == pytest.approx(crossing, rel=0.01)
    assert measured[1] == pytest.approx(margin, abs=0.5)
    assert measured[2] == pytest.approx(20 * math.log10(abs(gain(10.0))), abs=0.01)


def poles(frequency, dc, *corners):
    s = 2j * np.pi * frequency
    gain = dc * np.ones_like(s)
    for corner in corners:
        gain = gain / (1 + s / (2 * np.pi * corner))
    return gain


def test_loop_figures_of_two_poles():
    frequency = np.logspace(0, 9, 181)
    crossing, margin, dc_db = measure.loop_figures(frequency, poles(frequency, 1e4, 1e3, 20e6))
    expected = brentq(lambda f: abs(poles(np.array([f]), 1e4, 1e3, 20e6)[0]) - 1, 1e5, 1e9)
    assert crossing == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e3) + math.atan(expected / 20e6)), abs=0.3)
    assert dc_db == pytest.approx(80, abs=0.01)


def test_phase_past_minus_180_gives_a_negative_margin():
    frequency = np.logspace(2, 8, 241)
    _, margin, _ = measure.loop_figures(frequency, poles(frequency, 1000, 1e5, 1e5, 1e5))
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(100 - 1)))
    assert expected < -70
    assert margin == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("case, reason", [
    (lambda f: poles(f, 1e6, 1e3), "never falls to 1"),
    (lambda f: poles(f, 0.5, 1e3), "below 1"),
    (lambda f: -poles(f, 1e4, 1e3, 1e6), "not near 0"),
    (lambda f: poles(f, 10, 1e3) + 1.5 * ((f > 1e6) & (f < 1e7)), "crosses 1 3 times"),
    (lambda f: poles(f, 10, 1e3) * np.where(f > 2e3, -1, 1), "too far to unwrap"),
])
def test_loop_figures_refuse_what_they_cannot_decide(case, reason):
    frequency = np.logspace(1, 8, 71)
    with pytest.raises(MeasurementError, match=reason):
        measure.loop_figures(frequency, case(frequency))


def test_loop_figures_refuse_nan():
    frequency = np.logspace(1, 8, 71)
    gain = poles(frequency, 1e4, 1e3, 1e6)
    gain[30] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.loop_figures(frequency, gain)


# STEP RESPONSE

def test_step_edges_start_at_one_percent():
    t, vin, *_ , ramp = step_record(0.5e-6, 1.2e-6)
    rise, fall, low, high = measure.step_edges(t, vin)
    assert rise == pytest.approx(2e-6 + 0.01 * ramp, abs=1e-12)
    assert fall == pytest.approx(12e-6 + 0.01 * ramp, abs=1e-12)
    assert (low, high) == (0.1, 1.5)


def test_step_settling_in_both_directions():
    t, vin, vout, low, high, ramp = step_record(0.5e-6, 1.2e-6)
    rise, fall = measure.step_settling(t, vin, vout, low, high)
    assert rise[1] and fall[1]
    assert rise[0] == pytest.approx(0.5e-6 * math.log(1000) - 0.01 * ramp, rel=2e-3)
    assert fall[0] == pytest.approx(1.2e-6 * math.log(1000) - 0.01 * ramp, rel=2e-3)


def test_step_not_settled_in_its_segment():
    t, vin, vout, low, high, ramp = step_record(0.5e-6, 3e-6)
    rise, fall = measure.step_settling(t, vin, vout, low, high)
    assert rise[1] and not fall[1]
    assert fall[0] == pytest.approx(25e-6 - 12e-6 - 0.01 * ramp, rel=1e-9)


def test_step_band_in_volts():
    t, vin, vout, low, high, ramp = step_record(0.5e-6, 1.2e-6)
    rise, _ = measure.step_settling(t, vin, vout, low, high, band=0.01)
    assert rise[0] == pytest.approx(0.5e-6 * math.log((high - low) / 0.01) - 0.01 * ramp, rel=2e-3)


def test_step_of_the_first_order_run_in_ngspice():
    table = read_table(CASES / "step" / "step.txt")
    reference = read_table(CASES / "step" / "step_ref.txt")
    rise, fall = measure.step_settling(table.real("time"), table.real("v(inp)"), table.real("v(out)"),
                                       reference.real("ref_lo")[0], reference.real("ref_hi")[0])
    tau = 200e-12 / (1 / 1e3 + 1 / 99e3)
    for (time, settled), ramp in ((rise, 20e-9), (fall, 400e-9)):
        assert settled
        expected = tau * math.log(1000 * tau / ramp * math.expm1(ramp / tau)) - 0.01 * ramp
        assert time == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("shape, reason", [
    ([0.1, 0.1, 1.5, 1.5, 0.1, 0.1, 1.5, 1.5, 0.1, 0.1], "rise once and fall once"),
    ([0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1], "no rising step"),
    ([0.1, 0.1, 1.5, 1.5, 1.5, 1.5, 0.8, 0.8, 0.8, 0.8], "rise once and fall once"),
    ([0.1, 0.1, 1.5, 1.5, 1.5, 1.5, 0.5, 0.5, 0.5, 0.5], "not back at"),
])
def test_step_input_must_be_one_pulse(shape, reason):
    t = np.arange(10.0)
    with pytest.raises(MeasurementError, match=reason):
        measure.step_edges(t, np.array(shape))


def test_step_output_must_follow():
    t, vin, vout, *_ = step_record(0.5e-6, 1.2e-6)
    with pytest.raises(MeasurementError, match="output step"):
        measure.step_settling(t, vin, vout, 0.1, 0.1)


# INPUT STAGE

def test_gm_variation_of_a_linear_slope():
    vcm = np.linspace(0, 1.8, 19)
    gm = 40e-6 * (1 + 0.025 * (vcm - 0.9))
    variation, middle = measure.gm_variation(vcm, gm, 1.8)
    assert variation == pytest.approx(2.25, rel=1e-9)
    assert middle == pytest.approx(40e-6, rel=1e-12)
    assert measure.gm_variation(vcm, gm[::-1], 1.8)[0] == pytest.approx(2.25, rel=1e-9)


def test_gm_variation_interpolates_mid_supply():
    vcm = np.array([0.0, 0.5, 1.0, 1.62])
    gm = np.array([1.0, 1.0, 1.2, 1.2]) * 1e-5
    variation, middle = measure.gm_variation(vcm, gm)
    assert middle == pytest.approx(1e-5 * (1 + 0.2 * 0.31 / 0.5))
    assert variation == pytest.approx(100 * (1 - 1 / (1 + 0.2 * 0.31 / 0.5)))


@pytest.mark.parametrize("vcm, gm, vdd, reason", [
    ([0, 0.9, 0.6, 1.8], [1, 1, 1, 1], None, "not sorted"),
    ([0.1, 0.9, 1.8], [1, 1, 1], None, "starts at"),
    ([0, 0.9, 1.7], [1, 1, 1], 1.8, "not at VDD"),
    ([0, 0.9, 1.8], [1, -1, 1], None, "not positive"),
    ([0, 1.8], [1, 1], None, "too few"),
])
def test_gm_variation_refuses(vcm, gm, vdd, reason):
    with pytest.raises(MeasurementError, match=reason):
        measure.gm_variation(np.array(vcm, float), np.array(gm, float) * 1e-5, vdd)


# OPERATING POINT

def test_rails_with_tolerance():
    nodes = [("v(a)", 1.805), ("v(b)", -0.05), ("v(c)", 361.0), ("v(d)", 0.9), ("v(e)", 1.82), ("v(f)", -0.009)]
    assert measure.outside_rails(nodes, 1.8) == [("v(c)", 361.0), ("v(b)", -0.05), ("v(e)", 1.82)]
    assert measure.outside_rails(nodes, 1.8, vss=-0.5) == [("v(c)", 361.0), ("v(e)", 1.82)]


def test_runaway_point_run_in_ngspice():
    raw = read_raw(CASES / "offset" / "runaway.ascii")
    beyond = measure.outside_rails(raw.node_voltages(), raw.value("v(vdd)"), raw.value("v(vss)"))
    assert beyond == [("v(xdut.nbias)", pytest.approx(360.0))]


# MODE SWITCH

def mode_record(tau_out, tau_vcs, lp_vcs_floor=0.0):
    t = uneven_time(40e-6, 8000, [10e-6, 10.01e-6, 25e-6, 25.01e-6])
    fast = np.interp(t, [0, 10e-6, 10.01e-6, 25e-6, 25.01e-6, 40e-6], [0, 0, 1.8, 1.8, 0, 0])
    out, difference = np.full_like(t, 0.9), np.zeros_like(t)
    for edge, end, floor in ((10.005e-6, 25.005e-6, 0.0), (25.005e-6, 40e-6, lp_vcs_floor)):
        inside = (t >= edge) & ((t < end) | (t == t[-1]))
        # responses start from zero at the edge, as a circuit's do, and rise within 20 ns
        after = t[inside] - edge
        out[inside] += 0.02 * (np.exp(-after / tau_out) - np.exp(-after / 20e-9))
        difference[inside] = (0.1 * np.exp(-after / tau_vcs) + floor) - (0.1 + floor) * np.exp(-after / 20e-9)
    return t, fast, out, 0.5 + difference, np.full_like(t, 0.5)


def test_mode_edges_at_half_supply():
    t, fast, *_ = mode_record(1e-6, 1e-6)
    assert measure.mode_edges(t, fast, np.full_like(t, 1.8)) == (pytest.approx(10.005e-6), pytest.approx(25.005e-6))


@pytest.mark.parametrize("tau_out, tau_vcs", [(1e-6, 0.3e-6), (0.3e-6, 1e-6)])
def test_mode_settling_takes_the_later_condition(tau_out, tau_vcs):
    t, fast, out, vcs, vcsref = mode_record(tau_out, tau_vcs)
    vdd = np.full_like(t, 1.8)
    time, settled = measure.mode_settling(t, vdd, out, vcs, vcsref, 10.005e-6, 25.005e-6)
    expected = max(tau_out * math.log(0.02 / 1.8e-3), tau_vcs * math.log(0.1 / 0.01))
    assert settled
    assert time == pytest.approx(expected, rel=3e-3)


def test_mode_settling_fails_on_a_standing_error():
    t, fast, out, vcs, vcsref = mode_record(1e-6, 1e-6, lp_vcs_floor=0.02)
    time, settled = measure.mode_settling(t, np.full_like(t, 1.8), out, vcs, vcsref, 25.005e-6, 40e-6)
    assert not settled
    assert time == pytest.approx(40e-6 - 25.005e-6)


def test_mode_edges_refuse_a_second_pulse():
    t = np.arange(12.0)
    fast = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 0, 0])
    with pytest.raises(MeasurementError, match="2 rising and 2 falling"):
        measure.mode_edges(t, fast, np.full_like(t, 1.8))


# LOCAL LOOPS

def pair(frequency, damping, natural):
    x = 1j * frequency / natural
    return 1 / (x * x + 2 * damping * x + 1)


LOCAL_SWEEP = np.logspace(3, 10, 701)


@pytest.mark.parametrize("damping", [0.1, 0.3, 0.6, -0.2])
def test_pole_damping_of_one_pair(damping):
    # a capacitive node with the pair on top of its own pole
    impedance = 1e4 * pair(LOCAL_SWEEP, damping, 20e6) / (1 + 1j * LOCAL_SWEEP / 1e5)
    found, frequency = measure.pole_damping(LOCAL_SWEEP, impedance)
    assert found == pytest.approx(damping, rel=0.03)
    assert frequency == pytest.approx(20e6, rel=0.03)



@pytest.mark.parametrize("damping", [0.004, -0.004])
def test_pole_damping_of_a_pair_sharper_than_the_sweep(damping):
    # the phase turns by over 90 deg between two points, and the sign must survive
    frequency = np.logspace(3, 10, 701)
    found, _ = measure.pole_damping(frequency, 1e3 * pair(frequency, damping, 20e6))
    assert 0 < found / damping and abs(found) < 0.05

@pytest.mark.parametrize("low, high", [(0.25, 0.5), (0.5, 0.25)])
def test_pole_damping_takes_the_least_damped_pair(low, high):
    impedance = 1e3 * pair(LOCAL_SWEEP, low, 2e6) * pair(LOCAL_SWEEP, high, 80e6)
    found, frequency = measure.pole_damping(LOCAL_SWEEP, impedance)
    assert found == pytest.approx(min(low, high), rel=0.03)
    assert frequency == pytest.approx(2e6 if low < high else 80e6, rel=0.03)


def test_pole_damping_ignores_zeros():
    # complex zeros turn the phase as fast as poles would, but notch the magnitude
    poles = (1 + 1j * LOCAL_SWEEP / 1e4) * (1 + 1j * LOCAL_SWEEP / 3e9)
    impedance = 1e3 / pair(LOCAL_SWEEP, 0.1, 5e6) / poles
    assert measure.pole_damping(LOCAL_SWEEP, impedance)[0] == 1.0
    growing = 1e3 / pair(LOCAL_SWEEP, -0.1, 5e6) / poles
    assert measure.pole_damping(LOCAL_SWEEP, growing)[0] == 1.0


def test_pole_damping_without_a_pair():
    impedance = 1e3 / (1 + 1j * LOCAL_SWEEP / 1e5) / (1 + 1j * LOCAL_SWEEP / 3e7)
    assert measure.pole_damping(LOCAL_SWEEP, impedance)[0] == 1.0


@pytest.mark.parametrize("frequency, impedance, reason", [
    (LOCAL_SWEEP[:4], pair(LOCAL_SWEEP[:4], 0.3, 1e6), "too few"),
    (LOCAL_SWEEP[::-1], pair(LOCAL_SWEEP, 0.3, 1e6), "positive and rising"),
    (LOCAL_SWEEP, np.where(LOCAL_SWEEP > 1e6, np.nan, 1.0) * pair(LOCAL_SWEEP, 0.3, 1e6), "not finite"),
    (LOCAL_SWEEP[::10], pair(LOCAL_SWEEP[::10], 0.3, 1e6), "too far apart"),
    (LOCAL_SWEEP, pair(LOCAL_SWEEP, 0.1, 1e10), "beyond the sweep"),
    (LOCAL_SWEEP, pair(LOCAL_SWEEP, 0.3, 1e6) * np.where(LOCAL_SWEEP > 3e7, -1, 1), "too far to unwrap"),
])
def test_pole_damping_refuses(frequency, impedance, reason):
    with pytest.raises(MeasurementError, match=reason):
        measure.pole_damping(frequency, impedance)


# CASES REPRODUCED

@pytest.mark.parametrize("case, deck, outputs", [
    ("tian", "loop.sp", ["loop_v0.txt", "loop_v1.txt", "loop_i0.txt", "loop_i1.txt"]),
    ("step", "step.sp", ["step.txt", "step_ref.txt"]),
    ("offset", "offset.sp", ["offset.ascii", "runaway.ascii"]),
    ("local", "local.sp", ["local_out.txt", "local_dp.txt", "local_ns1.txt", "local_pg.txt", "local_ng.txt"]),
])
def test_cases_are_what_ngspice_writes(tmp_path, case, deck, outputs):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to reproduce the committed cases"
    shutil.copy(CASES / case / deck, tmp_path)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path))
    done = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for name in outputs:
        if name.endswith(".ascii"):
            fresh, kept = read_raw(tmp_path / name), read_raw(CASES / case / name)
            assert fresh.names == kept.names
            np.testing.assert_allclose(fresh.values, kept.values, rtol=1e-9, atol=1e-15)
        else:
            fresh, kept = read_table(tmp_path / name), read_table(CASES / case / name)
            assert fresh.names == kept.names
            for column in kept.names:
                np.testing.assert_allclose(fresh.columns[column], kept.columns[column], rtol=1e-7, atol=1e-18)
