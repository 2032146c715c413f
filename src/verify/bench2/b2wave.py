"""bench2's measurements on simulated waveforms (lists of time and value), in Python: level
crossings, charge integrals, settling. Linear interpolation between the simulator's points."""


def crossing(t, v, level, t_from, t_to, direction=None, last=False):
    """Returns the time v crosses LEVEL in [t_from, t_to] (direction 'rise', 'fall' or None for
    either; the first crossing, or the last one with LAST), or None if it never does."""
    found = None
    for k in range(1, len(t)):
        if t[k] < t_from:
            continue
        if t[k - 1] > t_to:
            break
        a, b = v[k - 1] - level, v[k] - level
        up, down = a < 0 <= b, a > 0 >= b
        if (direction == "rise" and not up) or (direction == "fall" and not down) or not (up or down):
            continue
        tc = t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b) if a != b else 0.0)
        if t_from <= tc <= t_to:
            if not last:
                return tc
            found = tc
    return found


def value_at(t, v, tx):
    """Returns v at time tx (linear between points; the end values outside)."""
    if tx <= t[0]:
        return v[0]
    for k in range(1, len(t)):
        if t[k] >= tx:
            f = (tx - t[k - 1]) / (t[k] - t[k - 1]) if t[k] > t[k - 1] else 1.0
            return v[k - 1] + f * (v[k] - v[k - 1])
    return v[-1]


def integral(t, v, a, b):
    """Returns the trapezoidal integral of v over [a, b] (s x unit), interpolating at the ends."""
    total = 0.0
    pts = [(a, value_at(t, v, a))] + [(x, y) for x, y in zip(t, v) if a < x < b] + [(b, value_at(t, v, b))]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        total += 0.5 * (y0 + y1) * (x1 - x0)
    return total


def turned_off(t, i, frac, a, b):
    """Returns the last time in [a, b] at which the current i, taken in the direction it has at
    a, falls through FRAC of its value at a (a if it never is above that level after a), or
    None if it is still above it at b."""
    i0 = value_at(t, i, a)
    s = 1.0 if i0 >= 0 else -1.0
    signed = [s * x for x in i]
    level = frac * abs(i0)
    if value_at(t, signed, b) > level:
        return None
    tc = crossing(t, signed, level, a, b, "fall", last=True)
    return a if tc is None else tc
