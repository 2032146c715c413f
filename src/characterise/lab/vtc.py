"""Static figures of one VTC (Vout against a rising Vin), as in the lab handout:
VM where Vout = Vin; VIL and VIH at the two points of slope magnitude 1 (-1 for an inverting
path, +1 for a buffering one); VOL, VOH; MR0 = VIL - VOL; MR1 = VOH - VIH. Volts in, mV out."""
from netlist import CharError

MIN_SWING_FRACTION = 0.5   # a path whose output moves less than this x VDD never switches


def _cross(x, y, level, i):
    """Returns x where y crosses level between samples i and i+1 (linear)."""
    dy = y[i + 1] - y[i]
    return x[i] if dy == 0 else x[i] + (level - y[i]) * (x[i + 1] - x[i]) / dy


def gain(vin, vout):
    """Returns dVout/dVin at each sample (central differences, one-sided at the ends)."""
    n = len(vin)
    g = []
    for i in range(n):
        a, b = max(i - 1, 0), min(i + 1, n - 1)
        g.append((vout[b] - vout[a]) / (vin[b] - vin[a]))
    return g


def figures(vin, vout, inverting, vdd, what):
    """Returns {vm_mv, vil_mv, vih_mv, vol_mv, voh_mv, mr0_mv, mr1_mv, gain_max} of one VTC;
    raises CharError naming WHAT if the output never switches or has no unity-gain points."""
    keep = [i for i in range(len(vin)) if i == 0 or vin[i] > vin[i - 1]]   # one point per input
    vin, vout = [vin[i] for i in keep], [vout[i] for i in keep]
    lo, hi = (vout[-1], vout[0]) if inverting else (vout[0], vout[-1])
    if hi - lo < MIN_SWING_FRACTION * vdd:
        raise CharError(f"{what}: output never switches (VTC from {vout[0]:.3f} V to "
                        f"{vout[-1]:.3f} V for Vin 0 to {vdd} V)")
    g = gain(vin, vout)
    mag = [abs(v) for v in g]
    # VM: the crossing of Vout = Vin where the gain is largest (interior crossings only)
    d = [o - i for o, i in zip(vout, vin)]
    best = None
    for i in range(len(vin) - 1):
        if (d[i] > 0) != (d[i + 1] > 0) and 0.05 * vdd < vin[i] < 0.95 * vdd:
            m = max(mag[i], mag[i + 1])
            if best is None or m > best[0]:
                best = (m, _cross(vin, d, 0.0, i))
    if best is None:
        raise CharError(f"{what}: no point where Vout = Vin")
    # VIL: first rise of |gain| through 1; VIH: last fall through 1
    ups = [i for i in range(len(vin) - 1) if mag[i] < 1 <= mag[i + 1]]
    downs = [i for i in range(len(vin) - 1) if mag[i] >= 1 > mag[i + 1]]
    if not ups or not downs:
        raise CharError(f"{what}: the VTC never reaches a slope of magnitude 1 (gain <= "
                        f"{max(mag):.2f})")
    vil = _cross(vin, mag, 1.0, ups[0])
    vih = _cross(vin, mag, 1.0, downs[-1])
    return {"vm_mv": 1e3 * best[1], "vil_mv": 1e3 * vil, "vih_mv": 1e3 * vih,
            "vol_mv": 1e3 * lo, "voh_mv": 1e3 * hi, "mr0_mv": 1e3 * (vil - lo),
            "mr1_mv": 1e3 * (hi - vih), "gain_max": max(mag)}
