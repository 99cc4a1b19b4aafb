import numpy as np


def uneven_time(end, count, corners=(), seed=1):
    # random steps, plus the corners of the stimulus as ngspice's breakpoints would place them
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.union1d(np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * end)), corners)


def step_record(tau_rise, tau_fall, count=6000, seed=1):
    """A 0.1 V to 1.5 V pulse and a first-order response to it: t, vin, vout, low, high, ramp."""
    ramp = 10e-9
    t = uneven_time(25e-6, count, [2e-6, 2e-6 + ramp, 12e-6, 12e-6 + ramp], seed)
    vin = np.interp(t, [0, 2e-6, 2e-6 + ramp, 12e-6, 12e-6 + ramp, 25e-6], [0.1, 0.1, 1.5, 1.5, 0.1, 0.1])
    low, high = 0.098, 1.486
    vout = np.full_like(t, low)
    rising = (t >= 2e-6) & (t < 12e-6)
    vout[rising] = high - (high - low) * np.exp(-(t[rising] - 2e-6) / tau_rise)
    after = t >= 12e-6
    vout[after] = low + (vout[rising][-1] - low) * np.exp(-(t[after] - 12e-6) / tau_fall)
    return t, vin, vout, low, high, ramp


def write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")
