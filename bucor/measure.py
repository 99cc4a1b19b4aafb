import math
import sys

import numpy as np


class MeasurementError(ValueError):
    pass


# EDGES AND WINDOWS

def report(prefix, produce, errors=(Exception,)):
    """Prints the figures that produce() returns as 'name = value' lines, or the reason it failed.

    Returns the exit code of a bench script: 1 where a figure is missing or not finite."""
    try:
        figures = produce()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    except errors as error:
        print(f"{prefix}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def check_time(t, least=10):
    if len(t) < least:
        raise MeasurementError(f"{len(t)} samples, too few to measure (at least {least})")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    if t[-1] <= t[0]:
        raise MeasurementError("the record has no length in time")


def crossings(x, y, level):
    above = y >= level
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        at = x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
        found.append((float(at), bool(above[i + 1])))
    return found


def window(t, y, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return times, values


def time_mean(t, y, start, end):
    if end <= start:
        raise MeasurementError("an averaging window has no length")
    times, values = window(t, y, start, end)
    return float(np.trapezoid(values, times) / (end - start))


def settling(t, y, target, band, start, end):
    """(time from start until y stays within band of target up to end, whether it did so)."""
    # The last sample before end closes the window, so that no sample of the next segment leaks in
    # through interpolation.
    inside = (t > start) & (t <= end)
    if not inside.any():
        raise MeasurementError(f"no samples between {start:g} s and {end:g} s")
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside]))
    error = values - target
    outside = np.abs(error) > band
    if outside[-1]:
        return end - start, False
    if not outside.any():
        return 0.0, True
    j = np.flatnonzero(outside)[-1]
    edge = target + np.sign(error[j]) * band
    at = times[j] + (edge - values[j]) * (times[j + 1] - times[j]) / (values[j + 1] - values[j])
    return float(at - start), True


# TRACKING

def tracking_error(t, vin, vout, vdd, start, margin=0.1, least=10):
    check_time(t)
    chosen = (t >= start) & (vin >= margin) & (vin <= vdd - margin)
    if chosen.sum() < least:
        raise MeasurementError(f"only {chosen.sum()} samples after {start:g} s have the input between "
                               f"{margin:g} V and VDD - {margin:g} V")
    return float(np.max(np.abs(vout - vin)[chosen]))


# LOOP GAIN

def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    # Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.
    # Vt runs from D to x and It drives current from node 0 into x. The arguments are v(x) and i(Vt)
    # of the voltage run, then of the current run. T is the return ratio, positive for negative
    # feedback, and reversing the probe gives the same T.
    d = 2 * (i_voltage * v_current - v_voltage * i_current) - v_voltage - i_current
    with np.errstate(divide="ignore", invalid="ignore"):
        return d / (1 - d)


def loop_figures(frequency, gain, phase_step_limit=90.0):
    """(unity-gain frequency in Hz, phase margin in degrees, gain in dB) of a loop gain T(f)."""
    if len(frequency) < 5:
        raise MeasurementError(f"{len(frequency)} frequencies, too few for a loop gain")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if not np.all(np.isfinite(gain)):
        at = frequency[np.flatnonzero(~np.isfinite(gain))[0]]
        raise MeasurementError(f"the loop gain is not finite at {at:g} Hz")

    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.4g} at the lowest frequency {frequency[0]:g} Hz, below 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 10:
        raise MeasurementError(f"the phase of T is {phase[0]:.1f} deg at {frequency[0]:g} Hz, not near 0 "
                               "as a negative-feedback loop has")

    # unity crossing
    above = magnitude >= 1
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        raise MeasurementError(f"|T| never falls to 1 (it is {magnitude[-1]:.4g} at {frequency[-1]:g} Hz)")
    if len(changes) > 1:
        places = ", ".join(f"{frequency[j]:.4g}" for j in changes[:4])
        raise MeasurementError(f"|T| crosses 1 {len(changes)} times (near {places} Hz)")
    j = changes[0]

    # The phase is only trusted where successive points are close enough to unwrap it.
    steps = np.abs(np.diff(phase[: j + 2]))
    if steps.max() > phase_step_limit:
        k = int(np.argmax(steps))
        raise MeasurementError(f"the phase of T moves {steps[k]:.0f} deg between {frequency[k]:.4g} and "
                               f"{frequency[k + 1]:.4g} Hz, too far to unwrap (the sweep needs more points)")

    x = np.log10(frequency[j: j + 2])
    y = np.log10(magnitude[j: j + 2])
    share = -y[0] / (y[1] - y[0])
    crossing = 10 ** (x[0] + share * (x[1] - x[0]))
    margin = 180 + phase[j] + share * (phase[j + 1] - phase[j])
    return float(crossing), float(margin), float(20 * np.log10(magnitude[0]))


# STEP RESPONSE

def step_edges(t, vin, share=0.01):
    """Starts of the rising and the falling edge of a step input, and its two levels."""
    check_time(t)
    low, high = float(vin[0]), float(vin.max())
    size = high - low
    if size <= 1e-3:
        raise MeasurementError(f"v(inp) has no rising step (it starts at {low:g} V and peaks at {high:g} V)")
    edges = crossings(t, vin, low + size / 2)
    if [rising for _, rising in edges] != [True, False]:
        kinds = " ".join("rise" if rising else "fall" for _, rising in edges) or "none"
        raise MeasurementError(f"v(inp) must rise once and fall once through its midpoint, found: {kinds}")
    if abs(vin[-1] - low) > share * size:
        raise MeasurementError(f"v(inp) ends at {vin[-1]:g} V, not back at {low:g} V")

    rise_start = [at for at, _ in crossings(t, vin, low + share * size) if at <= edges[0][0]][-1]
    fall_start = [at for at, _ in crossings(t, vin, high - share * size) if at <= edges[1][0]][-1]
    return rise_start, fall_start, low, high


def step_settling(t, vin, vout, ref_low, ref_high, band=None):
    rise_start, fall_start, low, high = step_edges(t, vin)
    if not ref_high - ref_low >= 0.5 * (high - low):
        raise MeasurementError(f"the output step {ref_high - ref_low:g} V (ref_hi - ref_lo) is not close to "
                               f"the input step {high - low:g} V")
    if band is None:
        band = 0.001 * abs(ref_high - ref_low)
    rise = settling(t, vout, ref_high, band, rise_start, fall_start)
    fall = settling(t, vout, ref_low, band, fall_start, float(t[-1]))
    return rise, fall


# INPUT STAGE

def gm_variation(vcm, gm, vdd=None, tolerance=1e-3):
    """(largest deviation of gm from its mid-supply value in %, gm at mid-supply)."""
    if len(vcm) < 3:
        raise MeasurementError(f"{len(vcm)} common-mode levels, too few")
    if np.any(np.diff(vcm) <= 0):
        raise MeasurementError("the vcm rows are not sorted from 0 up")
    if abs(vcm[0]) > tolerance:
        raise MeasurementError(f"the sweep starts at vcm = {vcm[0]:g} V, not at 0")
    if vdd is not None and abs(vcm[-1] - vdd) > tolerance:
        raise MeasurementError(f"the sweep ends at vcm = {vcm[-1]:g} V, not at VDD = {vdd:g} V")
    if np.any(gm <= 0):
        at = vcm[np.flatnonzero(gm <= 0)[0]]
        raise MeasurementError(f"gm is not positive at vcm = {at:g} V")
    middle = float(np.interp(vcm[-1] / 2, vcm, gm))
    return float(100 * np.max(np.abs(gm / middle - 1))), middle


# OPERATING POINT

def outside_rails(nodes, vdd, vss=0.0, tolerance=0.01):
    """The (name, volts) of nodes beyond the rails by more than tolerance, farthest first."""
    found = []
    for name, volts in nodes:
        beyond = max(volts - vdd, vss - volts)
        if beyond > tolerance:
            found.append((beyond, name, volts))
    return [(name, volts) for _, name, volts in sorted(found, reverse=True)]


# MODE SWITCH

def mode_edges(t, fast, vdd):
    check_time(t)
    edges = crossings(t, fast - vdd / 2, 0.0)
    rising = [at for at, up in edges if up]
    falling = [at for at, up in edges if not up]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasurementError(f"v(fast) must rise once and fall once, found {len(rising)} rising and "
                               f"{len(falling)} falling edges")
    return rising[0], falling[0]


def mode_settling(t, vdd, out, vcs, vcsref, start, end, out_share=0.001, vcs_band=0.010, tail=0.05):
    final = time_mean(t, out, end - tail * (end - start), end)
    band = out_share * time_mean(t, vdd, start, end)
    out_time, out_settled = settling(t, out, final, band, start, end)
    vcs_time, vcs_settled = settling(t, vcs - vcsref, 0.0, vcs_band, start, end)
    return max(out_time, vcs_time), out_settled and vcs_settled


# LOCAL LOOPS

def pole_damping(frequency, impedance, max_step=0.05):
    """(damping ratio, frequency in Hz) of the least damped complex poles in a driving-point impedance.

    The phase of a pole pair falls by its damping's reciprocal in radians per neper of
    frequency at its natural frequency, so the steepest fall of phase gives the least damped
    pair. A pair in the right half-plane raises the phase as steeply and gives a negative
    ratio. Zeros also bend the phase, but they dip the magnitude where poles peak it, so only
    features whose log magnitude curves down are taken as poles. A result of 1 means that no
    pair is underdamped. A single real pole in the right half-plane is not detected.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance)
    if len(frequency) < 5:
        raise MeasurementError(f"{len(frequency)} frequencies, too few for an impedance")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        at = frequency[np.flatnonzero(~np.isfinite(impedance) | (impedance == 0))[0]]
        raise MeasurementError(f"the impedance is not finite and nonzero at {at:g} Hz")
    nepers = np.log(frequency)
    if np.diff(nepers).max() > max_step:
        raise MeasurementError(f"the frequencies are too far apart to resolve a pole pair (at least "
                               f"{math.ceil(math.log(10) / max_step)} points a decade are needed)")
    # A pair too sharp for the sweep still turns the phase by less than 180 deg between two
    # points, and unwrap only errs when a step comes near that.
    phase = np.unwrap(np.angle(impedance))
    if np.abs(np.diff(phase)).max() > math.radians(150):
        k = int(np.argmax(np.abs(np.diff(phase))))
        raise MeasurementError(f"the phase moves {math.degrees(abs(phase[k + 1] - phase[k])):.0f} deg between "
                               f"{frequency[k]:.4g} and {frequency[k + 1]:.4g} Hz, too far to unwrap")

    slope = -np.gradient(phase, nepers)
    bend = np.gradient(np.gradient(np.log(np.abs(impedance)), nepers), nepers)
    size = np.abs(slope)
    for end, name in ((0, "first"), (-1, "last")):
        if size[end] >= 1:
            raise MeasurementError(f"the phase still turns by {size[end]:.2f} rad a neper at the {name} frequency "
                                   f"{frequency[end]:.4g} Hz, so a pole pair may lie beyond the sweep")
    peaks = np.flatnonzero((size[1:-1] >= size[:-2]) & (size[1:-1] > size[2:]) & (size[1:-1] >= 1)) + 1
    poles = [k for k in peaks if bend[k] < 0]
    if not poles:
        return 1.0, float(frequency[int(np.argmax(slope))])
    k = min(poles, key=lambda k: 1 / slope[k])
    return float(min(1.0, 1 / slope[k])), float(frequency[k])


# TRIM

TRIM_RANGES = {"ratio_code": 63, "cap_code": 31, "offset_code": 127}
UNTRIMMED_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0)
TRIMMED_LEVELS = (0.5, 0.75, 1.0, 0.25, 0.0)


def level_volts(level, vdd):
    return 0.1 + level * (vdd - 0.2)


def check_dwells(dwells, levels, vdd, tolerance):
    """Fail unless the (level volts, error) dwells sit at the given levels, in that order."""
    if len(dwells) != len(levels):
        raise MeasurementError(f"{len(dwells)} dwells, {len(levels)} were expected")
    for k, ((volts, _), level) in enumerate(zip(dwells, levels)):
        if abs(volts - level_volts(level, vdd)) > tolerance:
            raise MeasurementError(f"dwell {k + 1} is at {volts:.4g} V, level {level:g} is "
                                   f"{level_volts(level, vdd):.4g} V")


def dwell_offsets(dwells, vdd, tolerance=2e-3):
    """Untrimmed and trimmed out - inp by level, from the ten (level volts, error) dwells in run order."""
    check_dwells(dwells, UNTRIMMED_LEVELS + TRIMMED_LEVELS, vdd, tolerance)
    untrimmed = {level: error for level, (_, error) in zip(UNTRIMMED_LEVELS, dwells[:5])}
    trimmed = {level: error for level, (_, error) in zip(TRIMMED_LEVELS, dwells[5:])}
    return untrimmed, trimmed


def untrimmed_offsets(dwells, vdd, tolerance=2e-3):
    """out - inp by level, from the five (level volts, error) dwells of the untrimmed levels in run order."""
    check_dwells(dwells, UNTRIMMED_LEVELS, vdd, tolerance)
    return {level: error for level, (_, error) in zip(UNTRIMMED_LEVELS, dwells)}


def code_margin(codes):
    """Least distance of any code from either end of its range, in steps."""
    margins = []
    for name, code in codes.items():
        top = TRIM_RANGES[name]
        if code != round(code) or not 0 <= code <= top:
            raise MeasurementError(f"{name} = {code:g} is not a code from 0 to {top}")
        margins.append(min(code, top - code))
    return min(margins)


def final_step_settling(t, vin, vout, hold=10e-6, share=0.01):
    """(settling time, settled) of the last rising input step, to 0.1 % of the output step, against
    the mean output over the last hold seconds, which stands for the operating point at the final input."""
    check_time(t)
    low, high = float(vin.min()), float(vin[-1])
    size = high - low
    if size <= 0.1:
        raise MeasurementError(f"v(inp) ends at {high:g} V, with no rising step above its lowest {low:g} V")
    rises = [at for at, up in crossings(t, vin, low + share * size) if up]
    if not rises:
        raise MeasurementError("v(inp) has no rising edge")
    start = rises[-1]
    if t[-1] - start < 20 * hold:
        raise MeasurementError(f"the record ends {1e6 * (t[-1] - start):.3g} us after the step, under {20 * hold * 1e6:.3g} us")
    final = time_mean(t, vout, float(t[-1]) - hold, float(t[-1]))
    before = float(np.interp(start, t, vout))
    if not final - before >= 0.5 * size:
        raise MeasurementError(f"the output moved {final - before:g} V for an input step of {size:g} V")
    return settling(t, vout, final, 0.001 * (final - before), start, float(t[-1]))


def code_steps(codes, values):
    """(endpoint step, worst |step / endpoint step - 1|) of a word swept through every code in order."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if len(codes) < 3:
        raise MeasurementError(f"{len(codes)} codes, at least 3 were expected")
    if not np.array_equal(codes, np.arange(len(codes))):
        raise MeasurementError("the codes are not 0, 1, 2 ... in order")
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb == 0:
        raise MeasurementError("the word moves nothing from its first code to its last")
    steps = np.diff(values) / lsb
    return float(lsb), float(np.max(np.abs(steps - 1)))
