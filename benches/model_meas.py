#!/usr/bin/env python3
"""Arithmetic of the model bench (benches/model.py), kept apart so that tests/test_model_meas.py
can check it without a simulator.

Times are in seconds, currents in amperes, codes and ideal codes in LSB.
"""
import math


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: dict of name -> list."""
    try:
        lines = open(path).read().split("\n")
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err.strerror}")
    head = lines[0].split()
    if not head:
        raise MeasureError(f"{path} is empty")
    cols = {}
    for name in ["time"] + list(names):
        if name not in head:
            raise MeasureError(f"{path} has no column {name}")
        cols[name] = head.index(name)
    out = {name: [] for name in cols}
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != len(head):
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, not {len(head)}")
        for name, k in cols.items():
            out[name].append(float(parts[k]))
    if len(out["time"]) < 2:
        raise MeasureError(f"{path} has fewer than two rows")
    return out


def interpolate(xs, ys, x):
    """ys at x, linear between points and held beyond the ends; xs rising."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if x < xs[mid]:
            hi = mid
        else:
            lo = mid
    return ys[lo] + (ys[hi] - ys[lo]) * (x - xs[lo]) / (xs[hi] - xs[lo])


def crossing(t, y, level, rising, start=None, stop=None):
    """The first time in [start, stop] where y crosses level in the given direction."""
    for k in range(len(t) - 1):
        if start is not None and t[k + 1] < start:
            continue
        if stop is not None and t[k] > stop:
            break
        a, b = y[k], y[k + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            tc = t[k] + (level - a) * (t[k + 1] - t[k]) / (b - a)
            if (start is None or tc >= start) and (stop is None or tc <= stop):
                return tc
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g}")


def integral(t, y, start, stop):
    """Trapezoidal integral of y over [start, stop]."""
    if stop < start:
        raise MeasureError("an integral ends before it starts")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"[{start:.6g}, {stop:.6g}] s lies outside the run")
    total = 0.0
    prev_t, prev_y = start, interpolate(t, y, start)
    for k in range(len(t)):
        if t[k] <= start:
            continue
        if t[k] >= stop:
            break
        total += 0.5 * (prev_y + y[k]) * (t[k] - prev_t)
        prev_t, prev_y = t[k], y[k]
    end_y = interpolate(t, y, stop)
    return total + 0.5 * (prev_y + end_y) * (stop - prev_t)


def mean(t, y, start, stop):
    if stop <= start:
        raise MeasureError("an average over no time")
    return integral(t, y, start, stop) / (stop - start)


def charge_currents(t, q, start, period, codes):
    """The current of each of `codes` periods from `start`, from a supply charge sampled at times
    t (linear between samples)."""
    edges = [interpolate(t, q, start + k * period) for k in range(codes + 1)]
    if start < t[0] or start + codes * period > t[-1]:
        raise MeasureError("the charge's record does not cover every period")
    return [(b - a) / period for a, b in zip(edges, edges[1:])]


def energy_from_charge(charge, supply):
    """Energy of a supply charge drawn at a fixed supply, J."""
    if charge < 0 or supply <= 0:
        raise MeasureError(f"no energy from a charge of {charge:.4g} C at {supply:.4g} V")
    return charge * supply


def mean_over_peak(per_code):
    """Mean of per-code currents over their largest."""
    peak = max(per_code)
    if peak <= 0:
        raise MeasureError("no current to take a peak from")
    return sum(per_code) / len(per_code) / peak


def worst(values):
    """The value of largest magnitude, keeping its sign; the first of equal magnitudes."""
    if not values:
        raise MeasureError("no values to take the worst of")
    best = values[0]
    for v in values[1:]:
        if abs(v) > abs(best):
            best = v
    return best


def capacitance(t, v, current, levels):
    """C(V) of a node that `current(v)` discharges, from the times at which it falls through
    successive levels: over each pair, C = current x time / drop, given at the pair's middle.
    Returns (voltages rising, capacitances)."""
    times = [crossing(t, v, level, False) for level in levels]
    out = []
    for (va, ta), (vb, tb) in zip(zip(levels, times), zip(levels[1:], times[1:])):
        if tb <= ta:
            raise MeasureError(f"the node does not fall between {va:.3f} and {vb:.3f} V")
        mid = 0.5 * (va + vb)
        out.append((mid, current(mid) * (tb - ta) / (va - vb)))
    out.sort()
    return [o[0] for o in out], [o[1] for o in out]


class Node:
    """The integration node as kp_pixel_model holds it: C(V) linear between table points and
    held beyond the ends, charge Q(V) integrated exactly, the drawn current held over each step."""

    def __init__(self, table_v, table_c, leak_v, leak_i, clamp):
        self.v, self.c = list(table_v), list(table_c)
        self.leak_v, self.leak_i, self.clamp = list(leak_v), list(leak_i), clamp
        self.q = [0.0]
        for k in range(1, len(self.v)):
            self.q.append(self.q[-1] + 0.5 * (self.c[k] + self.c[k - 1]) * (self.v[k] - self.v[k - 1]))

    def charge(self, v):
        if v <= self.v[0]:
            return self.c[0] * (v - self.v[0])
        if v >= self.v[-1]:
            return self.q[-1] + self.c[-1] * (v - self.v[-1])
        k = 0
        while v > self.v[k + 1]:
            k += 1
        slope = (self.c[k + 1] - self.c[k]) / (self.v[k + 1] - self.v[k])
        dv = v - self.v[k]
        return self.q[k] + (self.c[k] + 0.5 * slope * dv) * dv

    def voltage(self, q):
        if q <= 0.0:
            return self.v[0] + q / self.c[0]
        if q >= self.q[-1]:
            return self.v[-1] + (q - self.q[-1]) / self.c[-1]
        k = 0
        while q > self.q[k + 1]:
            k += 1
        c0 = self.c[k]
        slope = (self.c[k + 1] - c0) / (self.v[k + 1] - self.v[k])
        dq = q - self.q[k]
        if slope == 0.0:
            return self.v[k] + dq / c0
        return self.v[k] + (-c0 + math.sqrt(c0 * c0 + 2.0 * slope * dq)) / slope

    def integrate(self, v0, current, duration, step):
        """V after `duration` from v0, drawn by current plus the node's leakage."""
        v, t = v0, 0.0
        while t < duration - 1e-15:
            h = min(step, duration - t)
            i = current + interpolate(self.leak_v, self.leak_i, v)
            v = self.voltage(self.charge(v) - i * h)
            if v < self.clamp:
                v = self.clamp
            t += h
        return v


def detector_current(i_det, table_i, table_v, common, shunt):
    """The DI stage's current: the detector's plus the shunt's, (V(DET) - V(DETCOM))/R, with
    V(DET) from the table against the DI current (by its logarithm)."""
    xs = [math.log(i) for i in table_i]
    x = i_det
    for _ in range(4):
        x = i_det + (interpolate(xs, table_v, math.log(max(x, 1e-15))) - common) / shunt
        x = max(x, 0.0)
    return x


def transitions(ideal, codes):
    """Code transition levels from a swept input: T[k] is the input where the code first reaches
    k, taken midway between the two samples that straddle it. Returns {k: T[k]} for every code
    between the first and last code seen (a missing code shares its neighbour's level)."""
    pts = sorted(zip(ideal, codes))
    out = {}
    for (x0, c0), (x1, c1) in zip(pts, pts[1:]):
        if c1 < c0:
            raise MeasureError(f"the code falls from {c0} to {c1} near input {x0:.3f}")
        for k in range(int(c0) + 1, int(c1) + 1):
            out[k] = 0.5 * (x0 + x1)
    return out


def levels_from_fall(falls, inputs):
    """Transition levels from each input's code before rounding (a converter whose code is the
    floor of a smooth function of its input): the input where that function reaches each whole
    code, linear between the inputs given. Returns {k: level} for the codes inside the inputs."""
    pts = sorted(zip(falls, inputs))
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    for a, b in zip(xs, xs[1:]):
        if b <= a:
            raise MeasureError(f"two inputs share the code {a:.4f} before rounding")
    return {k: interpolate(xs, ys, float(k)) for k in range(math.ceil(xs[0]), math.floor(xs[-1]) + 1)}


def linearity(levels, first, last, fit="endpoint"):
    """INL and DNL in LSB from transition levels for codes first..last. The LSB and the line are
    the endpoints' (fit="endpoint") or a least-squares line through every level ("best")."""
    ks = list(range(first, last + 1))
    for k in ks:
        if k not in levels:
            raise MeasureError(f"no transition level for code {k}")
    ts = [levels[k] for k in ks]
    if fit == "endpoint":
        step = (ts[-1] - ts[0]) / (last - first)
        offset = ts[0] - step * first
    elif fit == "best":
        n = len(ks)
        mk, mt = sum(ks) / n, sum(ts) / n
        step = sum((k - mk) * (t - mt) for k, t in zip(ks, ts)) / sum((k - mk) ** 2 for k in ks)
        offset = mt - step * mk
    else:
        raise MeasureError(f"no fit {fit}")
    if step <= 0:
        raise MeasureError("the transition levels do not rise")
    inl = [(t - (offset + step * k)) / step for k, t in zip(ks, ts)]
    dnl = [(ts[j + 1] - ts[j]) / step - 1.0 for j in range(len(ts) - 1)]
    return worst(inl), worst(dnl), step


def dynamic_range_db(swing, noise_rms, lsb):
    """Full swing over read noise with the quantiser's LSB/sqrt(12), dB."""
    total = math.sqrt(noise_rms ** 2 + lsb ** 2 / 12.0)
    return 20.0 * math.log10(swing / total)


def fit_line(xs, ys):
    """Least-squares line y = a + b x; (a, b)."""
    n = len(xs)
    if n < 2:
        raise MeasureError("a line needs two points")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("a line through one abscissa")
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def parameter_file(path, header, entries):
    """Write 'name value' lines; entries are (name, value) or a comment string starting '#'."""
    with open(path, "w") as f:
        for line in header:
            f.write(f"# {line}\n")
        for e in entries:
            if isinstance(e, str):
                f.write(("\n" if e.startswith("#") else "") + e + "\n")
            else:
                name, value = e
                if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
                    raise MeasureError(f"parameter {name} has no value")
                f.write(f"{name} {value:.9g}\n")


def table(name, x_name, y_name, xs, ys):
    """The entries of a table for parameter_file."""
    if len(xs) != len(ys) or not xs:
        raise MeasureError(f"table {name} is empty or ragged")
    for a, b in zip(xs, xs[1:]):
        if b <= a:
            raise MeasureError(f"table {name} does not rise at {a:.6g}")
    out = [(f"{name}_points", len(xs))]
    for k, (x, y) in enumerate(zip(xs, ys)):
        out += [(f"{x_name}[{k}]", x), (f"{y_name}[{k}]", y)]
    return out
