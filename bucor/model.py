import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from bucor.measure import MeasurementError
from bucor.waveforms import read_table

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Pelgrom coefficients of the kit, per um of sqrt(W L)
AVT_PFET_LVT = 10.89e-3
AVT_NFET = 3.36e-3


# BLOCK RESULTS

@dataclass
class Parameters:
    vdd: float
    levels: np.ndarray          # common-mode levels of the gm block, V
    gm: np.ndarray              # input-stage transconductance into bucor_fc at each level, S
    imbalance: float            # DC current of the input stage at mid-supply, in the sense of gm, A
    tail: float                 # pair current, both drains, A
    cc: float                   # compensation capacitance read from the netlist, F
    stage2_levels: np.ndarray   # output levels of the stage2 block, V
    transimpedance: np.ndarray  # DC transimpedance of bucor_fc and bucor_out at each level, ohm
    f2: float                   # equivalent nondominant pole at the crossover, Hz
    weighting: float = 1 / 3    # capacitive share of the input in each divider
    temp: float = 27.0

    @property
    def gm_mid(self):
        return float(np.interp(self.vdd / 2, self.levels, self.gm))

    @property
    def rt_mid(self):
        return float(np.interp(self.vdd / 2, self.stage2_levels, self.transimpedance))


def read_gm(path, vdd):
    """(levels in V, gm in S, sign of the current into pg and ng for a positive input)."""
    table = read_table(path, 2)
    levels = table.real("level") * vdd
    gm = table.real("gm")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"{Path(path).name}: the levels are not rising")
    if np.any(gm == 0) or len(set(np.sign(gm))) != 1:
        raise MeasurementError(f"{Path(path).name}: gm changes sign or is zero")
    return levels, np.abs(gm), float(np.sign(gm[0]))


def read_gm_response(path):
    """(frequencies, complex gm against its first point) of the gm block's sweep at mid-supply."""
    table = read_table(path, 5)
    frequency = table.real("frequency")
    gm = table.real("gm_real") + 1j * table.real("gm_imag")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{Path(path).name}: the frequencies are not rising from above 0")
    if gm[0] == 0:
        raise MeasurementError(f"{Path(path).name}: gm is zero at its first frequency")
    return frequency, gm / gm[0]


def read_operating_point(path):
    table = read_table(path)
    if len(table) != 1:
        raise MeasurementError(f"{Path(path).name} has {len(table)} rows, one operating point was expected")
    point = {name: float(table.real(name)[0]) for name in ("idc", "vfb", "vdp", "vdn", "idp", "idn")}
    if not point["idp"] > 0 or not point["idn"] > 0:
        raise MeasurementError(f"{Path(path).name}: the pair's drain currents are not both positive")
    return point


def read_stage2(path, gservo, fservo):
    """(frequency, transimpedance of bucor_fc and bucor_out) with the servo taken out."""
    table = read_table(path, 20)
    frequency = table.real("frequency")
    measured = table.complex("v(out)")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{Path(path).name}: the frequencies are not positive and rising")
    admittance = gservo * (1 + fservo / (1j * frequency))
    return frequency, measured / (1 - admittance * measured)


def capacitors(netlist, cell):
    """The kit's MIM capacitors in one subcircuit of a netlist's text, as (name, node, node, w, l)."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    found = []
    for line in match[0].splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or "cap_mim" not in words[3].lower():
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        try:
            found.append((words[0], words[1], words[2], float(sizes["w"]), float(sizes["l"])))
        except (KeyError, ValueError):
            raise MeasurementError(f"{cell}: '{line.strip()}' has no readable w and l") from None
    return found


# INPUT STAGE

def pair_current(vd, tail, scale, offset=0.0):
    """Differential output current of a pair in weak inversion, tail*tanh((vd + offset)/scale)."""
    return tail * np.tanh((np.asarray(vd) + offset) / scale)


def systematic_offset(imbalance, gm):
    return -imbalance / gm


def offset_sigma(weighting, follower_gain=0.9, follower_area=400.0, pair_area=50.0, other=0.5e-3):
    """Random input offset (1 sigma, V) of the followers, the pair and the rest at the pair's gates."""
    at_gates = math.hypot(math.hypot(AVT_PFET_LVT / math.sqrt(follower_area) * follower_gain,
                                     AVT_NFET / math.sqrt(pair_area)), other)
    return at_gates / (weighting * follower_gain)


def slew_rate(tail, cc):
    return tail / cc


# LOOP

def gm_shape(frequency, response):
    """The input stage's gm at each frequency against its low-frequency value, from a measured response
    (frequencies, complex ratio), held flat beyond its ends; 1 where no response is given."""
    if response is None:
        return np.ones_like(np.asarray(frequency, dtype=float))
    known, ratio = response
    where = np.log(np.asarray(frequency, dtype=float))
    return np.interp(where, np.log(known), ratio.real) + 1j * np.interp(where, np.log(known), ratio.imag)


def loop_gain(frequency, gm, rt, cc, f2, response=None):
    """Two-pole loop gain of the buffer: gm into the Cc integrator with its finite gain, and one more pole.
    A measured gm response adds the input stage's own poles and zeros, such as the offset trim's doublet."""
    a0 = gm * rt
    fd = 1 / (2 * math.pi * rt * cc)
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 * gm_shape(frequency, response) / ((1 + s / fd) * (1 + s / f2))


def gbw(gm, rt, cc, f2, response=None):
    """Unity-gain frequency of loop_gain, in Hz."""
    first = gm / (2 * math.pi * cc)
    magnitude = lambda f: abs(loop_gain(f, gm, rt, cc, f2, response)) - 1
    if magnitude(first / 1e3) <= 0:
        raise MeasurementError("the loop gain of the model is below 1 at a thousandth of gm/Cc")
    return float(optimize.brentq(magnitude, first / 1e3, first * 10, xtol=1e-6 * first))


def equivalent_pole(frequency, transimpedance, rt, cc, at):
    """Pole that gives the stage's excess phase over the ideal integrator rt/(1 + jf rt Cc) at a frequency."""
    ideal = rt / (1 + 2j * math.pi * frequency * rt * cc)
    excess = np.unwrap(np.angle(transimpedance / ideal))
    lag = -float(np.interp(math.log(at), np.log(frequency), excess))
    if not 0 < lag < math.pi / 2:
        raise MeasurementError(f"the second stage lags the integrator by {math.degrees(lag):.1f} deg at "
                               f"{at:.4g} Hz, one pole cannot stand for that")
    return at / math.tan(lag)


def dc_transimpedance(frequency, transimpedance, cc, low=30.0, high=3e3):
    """DC value of the stage's transimpedance, fitted as rt/(1 + jf rt Cc) between low and high."""
    chosen = (frequency >= low) & (frequency <= high)
    if chosen.sum() < 5:
        raise MeasurementError(f"fewer than 5 frequencies between {low:g} and {high:g} Hz")
    # 1/Z = 1/rt + jwCc, so the real part of the admittance gives rt.
    conductance = np.real(1 / transimpedance[chosen])
    rt = 1 / float(np.median(conductance))
    if not rt > 0:
        raise MeasurementError("the second stage has no positive DC transimpedance")
    return rt


# HARMONICS

def spectrum(values):
    """One-sided amplitude spectrum of a coherently sampled record."""
    values = np.asarray(values, dtype=float)
    amplitude = np.abs(np.fft.rfft(values - values.mean())) * 2 / len(values)
    return amplitude


def harmonics(values, periods, count=10):
    """Amplitudes of the fundamental and harmonics 2..count of a record holding exactly `periods` periods."""
    amplitude = spectrum(values)
    bins = [k * periods for k in range(1, count + 1) if k * periods < len(amplitude)]
    if not bins or amplitude[bins[0]] <= 0:
        raise MeasurementError("the record has no fundamental")
    return amplitude[bins]


def hd_db(values, periods, order):
    found = harmonics(values, periods, order)
    if len(found) < order:
        raise MeasurementError(f"the record is too short for harmonic {order}")
    return float(20 * np.log10(max(found[order - 1], 1e-300) / found[0]))


def thd_db(values, periods, count=10):
    found = harmonics(values, periods, count)
    return float(10 * np.log10(max(np.sum(found[1:] ** 2), 1e-300) / found[0] ** 2))


def divider_weighting(weighting=1 / 3, amplitude=0.02, scale=0.067, offset=5e-3, periods=16, points=4096):
    """(HD2 drop, HD3 drop) in dB of the pair driven through the dividers against the pair driven directly.

    The pair is tanh((vg + offset)/scale) of its gate voltage, scale being 2nkT/q in weak inversion,
    with an offset for the even order. Through the dividers its gates see weighting*amplitude in place
    of amplitude. HD2 goes with the amplitude and HD3 with its square, less the higher orders.
    """
    phase = 2 * math.pi * periods * np.arange(points) / points
    drops = []
    direct = pair_current(amplitude * np.sin(phase), 1.0, scale, offset)
    weighted = pair_current(weighting * amplitude * np.sin(phase), 1.0, scale, offset)
    for order in (2, 3):
        drops.append(hd_db(direct, periods, order) - hd_db(weighted, periods, order))
    return tuple(drops)


# THD OF THE BUFFER

def buffer_output(parameters, vin, sample_rate):
    """Periodic output of the buffer in unity gain for a coherently sampled input record.

    Cc dv/dt = i(vin - v) - (v - vdd/2)/rt(v), with i the pair current through the dividers,
    solved by fixed-point iteration. Each pass cuts the error by the loop gain, so few are needed.
    """
    vin = np.asarray(vin, dtype=float)
    p = parameters
    scale = p.tail / p.gm_mid
    frequency = np.fft.rfftfreq(len(vin), 1 / sample_rate)
    vout = vin.copy()
    for _ in range(50):
        slope = np.fft.irfft(2j * math.pi * frequency * np.fft.rfft(vout), len(vin))
        rt = np.interp(vout, p.stage2_levels, p.transimpedance)
        tail = p.tail * np.interp(vin, p.levels, p.gm) / p.gm_mid
        needed = p.cc * slope + (vout - p.vdd / 2) / rt
        share = needed / tail
        if np.max(np.abs(share)) >= 1:
            raise MeasurementError("the tone slews the buffer: the pair would need more than its tail current")
        vd = scale * np.arctanh(share) - systematic_offset(p.imbalance, p.gm_mid)
        new = vin - vd
        if np.max(np.abs(new - vout)) < 1e-15:
            return new
        vout = new
    raise MeasurementError("the model's output did not converge in 50 passes")


def thd_record(parameters, amplitude=0.7, tone=1e3, periods=64, per_period=256):
    sample_rate = tone * per_period
    t = np.arange(periods * per_period) / sample_rate
    vin = parameters.vdd / 2 + amplitude * np.sin(2 * math.pi * tone * t)
    return t, vin, buffer_output(parameters, vin, sample_rate)


def thd_spectrum(parameters, amplitude=0.7, tone=1e3, periods=64, per_period=256):
    """(frequency in Hz, level in dB against the fundamental) of the model's output."""
    t, _, vout = thd_record(parameters, amplitude, tone, periods, per_period)
    level = spectrum(vout)
    frequency = np.fft.rfftfreq(len(vout), t[1] - t[0])
    return frequency, 20 * np.log10(np.maximum(level, 1e-300) / level[periods])


def buffer_thd(parameters, amplitude=0.7, tone=1e3, periods=64, per_period=256):
    _, _, vout = thd_record(parameters, amplitude, tone, periods, per_period)
    return thd_db(vout, periods)


# NOISE

def input_noise(frequency, parameters, resistance, capacitance, fc_current=None):
    """Input-referred noise density (V/rtHz) of the buffer.

    The two dividers' resistors (R from vfb, 2R from the input) give sqrt(12kT/R)/(2 pi f C) above
    their corner. Shot noise of the pair and of the folded cascode's sources and mirror is referred
    to the input by the measured gm, which already holds the dividers' weighting.
    """
    kt = BOLTZMANN * (parameters.temp + KELVIN)
    f = np.asarray(frequency, dtype=float)
    divider = 12 * kt / resistance / (2 * math.pi * f * capacitance) ** 2
    fc_current = 3 * parameters.tail if fc_current is None else fc_current
    devices = 2 * CHARGE * (parameters.tail + fc_current) / parameters.gm_mid ** 2
    return np.sqrt(divider + devices)
