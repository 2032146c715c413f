"""Plots of a run (SVG, standard library only), written into the run folder under build/:
vtc.svg (every path at tt, pex and nopex), tran.svg (10 ps edge, one-copy load), ring.svg."""
import os

W_PX, H_PX, PAD_PX = 640, 400, 40
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf", "#7f7f7f"]


def _svg(title, x_label, series, x_range, y_range):
    """Returns an SVG document of line SERIES [(name, xs, ys)] within the given ranges."""
    (x0, x1), (y0, y1) = x_range, y_range

    def px(x, y):
        return (PAD_PX + (x - x0) / (x1 - x0) * (W_PX - 2 * PAD_PX),
                H_PX - PAD_PX - (y - y0) / (y1 - y0) * (H_PX - 2 * PAD_PX))
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W_PX}" height="{H_PX}">',
           f'<rect width="{W_PX}" height="{H_PX}" fill="white"/>',
           f'<text x="{PAD_PX}" y="20" font-size="14">{title}</text>',
           f'<text x="{W_PX / 2}" y="{H_PX - 8}" font-size="12">{x_label}</text>',
           f'<rect x="{PAD_PX}" y="{PAD_PX}" width="{W_PX - 2 * PAD_PX}" '
           f'height="{H_PX - 2 * PAD_PX}" fill="none" stroke="black"/>']
    for j, (name, xs, ys) in enumerate(series):
        pts = " ".join("%.1f,%.1f" % px(x, y) for x, y in zip(xs, ys))
        c = COLOURS[j % len(COLOURS)]
        out.append(f'<polyline points="{pts}" fill="none" stroke="{c}" stroke-width="1.2"/>')
        out.append(f'<text x="{W_PX - 200}" y="{PAD_PX + 14 * (j + 1)}" font-size="11" fill="{c}">{name}</text>')
    return "\n".join(out + ["</svg>"]) + "\n"


def write(d, fn, res):
    """Writes the plots of a run folder D (silently skips what was not simulated)."""
    from run import read_dat   # run imports this module
    vdd = 1.8
    p = os.path.join(d, "vtc_tt.dat")
    if fn.paths and os.path.isfile(p):
        b = read_dat(p)[0]
        names = [n for n in b if n != "v(vin)"]
        ser = [(n, b["v(vin)"], b[n]) for n in names]
        with open(os.path.join(d, "vtc.svg"), "w") as f:
            f.write(_svg(f"{res['cell']} VTC at tt", "Vin (V)", ser, (0, vdd), (0, vdd)))
    for name, title in (("tran", "transients"), ("ring", "ring oscillators")):
        p = os.path.join(d, f"{name}_tt.dat")
        if os.path.isfile(p):
            b = read_dat(p)[0]
            t = [1e12 * x for x in b["time"]]
            ser = [(n, t, b[n]) for n in b if n != "time"]
            with open(os.path.join(d, f"{name}.svg"), "w") as f:
                f.write(_svg(f"{res['cell']} {title} at tt", "t (ps)", ser, (0, t[-1]), (-0.1, vdd + 0.1)))
