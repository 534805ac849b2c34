"""Analytic sweeps with known margins, shaped like the ones the margin benches write."""

import numpy as np

VDD = 1.2
STEP = 1e-3


def sweep(start=0.0, stop=VDD, step=STEP):
    count = int(round(abs(stop - start) / step)) + 1
    return np.linspace(start, stop, count)


# n-curve

def cubic_current(voltage, a, b, c, k):
    return k * (voltage - a) * (voltage - b) * (voltage - c)


def cubic_peaks(a, b, c, k):
    """Current at the two turning points of the cubic, the one between a and b first."""
    total = a + b + c
    pairs = a * b + b * c + c * a
    root = np.sqrt(total ** 2 - 3 * pairs)
    low = (total - root) / 3
    high = (total + root) / 3
    return cubic_current(low, a, b, c, k), cubic_current(high, a, b, c, k)


def n_curve_sweep(a, b, c, k, stop=VDD + 0.1):
    voltage = sweep(0.0, stop)
    return voltage, cubic_current(voltage, a, b, c, k)


# bitline write margin

def flip_response(bitline, flip, width=0.01, vdd=VDD):
    """Node on the swept bitline and the opposite node, crossing where bitline = flip."""
    node = vdd / (1 + np.exp(-(bitline - flip) / width))
    return node, vdd - node


def write_sweep(flip, vdd=VDD):
    bitline = sweep(vdd, 0.0, STEP)
    node, opposite = flip_response(bitline, flip, vdd=vdd)
    return bitline, node, opposite


def bench_write_tables(flip0, flip1, vdd=VDD):
    """Both tables of the bwm bench: a set-up write for ramp < 0, the measured one after."""
    ramp = np.linspace(-1.0, 1.0, 2001)
    wbl = vdd * np.minimum(1, 1 - ramp)
    wblb = vdd * np.minimum(1, 1 + ramp)

    # sweep up: WBLB rises first with Q held at 1, then WBL falls and writes 0
    q, qb = flip_response(wbl, flip0, vdd=vdd)
    write0 = {"v-sweep": ramp, "v(wbl)": wbl, "v(wblb)": wblb, "v(xcell.q)": q, "v(xcell.qb)": qb}

    # sweep down: WBL rises first with Q held at 0, then WBLB falls and writes 1
    ramp, wbl, wblb = ramp[::-1], wbl[::-1], wblb[::-1]
    qb, q = flip_response(wblb, flip1, vdd=vdd)
    write1 = {"v-sweep": ramp, "v(wbl)": wbl, "v(wblb)": wblb, "v(xcell.q)": q, "v(xcell.qb)": qb}
    return write0, write1


# butterfly

def tanh_inverter(x, threshold, gain=12.0, vdd=VDD):
    return 0.5 * vdd * (1 - np.tanh(gain * (x - threshold) / vdd))


def steep_inverter(x, threshold, width=0.002, vdd=VDD):
    """Close to an ideal switch at threshold, whose lobes are rectangles."""
    return np.clip(0.5 * vdd - (x - threshold) * vdd / width, 0.0, vdd)


def butterfly(inverter_q, inverter_qb, vdd=VDD):
    """(q_forced, qb_response, qb_forced, q_response) for two inverter functions.

    inverter_q gives QB from Q, inverter_qb gives Q from QB.
    """
    forced = sweep(0.0, vdd)
    return forced, inverter_q(forced), forced.copy(), inverter_qb(forced)


def ideal_lobes(threshold_q, threshold_qb, vdd=VDD):
    """Squares of two ideal switches: (lobe of Q=0, lobe of Q=1)."""
    return (min(threshold_q, vdd - threshold_qb), min(vdd - threshold_q, threshold_qb))


# files as wrdata writes them with wr_singlescale and wr_vecnames

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
