"""ngspice control scripts. Each process loads one deck once and loops inside it (a `source`
costs the expansion of every device instance; a second one in the same process costs it again):
 mc.sp     vtc_tt.cir (kit tt_mm): nominal VTC with mismatch off (alterparam + mc_source) by DC
           sweep (steep ones refined) and by the quasi-static ramp, then MC samples with mismatch
           on (each mc_source re-draws; fixed seed) by the ramp; then vtc_<corner>.cir: the DC
           sweep at each further corner;
 tran.sp   tran_tt.cir: every delay and enable transient, then its measures;
 ring.sp   ring_tt.cir: the ring oscillators.
The model decks are the reduced ones (run.write_models, from ../liberty_models.py): only the
devices and size bins the netlists use, so a deck loads in a fraction of a second."""
from benches import RING_STOP_PS, SWEEP_STEP_V, TRAN_STOP_PS
from cells import VDD_V

SEED = 20240515
# time steps: 10 ps max step moved no tp of mux2_1 by more than 0.4 ps from a 2 ps max step
# (again with KLU: 0.42 ps from a 1 ps max step, at a ninth of its run time)
TRAN_STEP_PS, TRAN_MAX_STEP_PS = 1, 10
RING_MAX_STEP_PS = 5


def _sweep():
    """Returns the dc command of every VTC."""
    return f"dc Vsw 0 {VDD_V} {SWEEP_STEP_V}"


# Refinement of steep VTCs: where an output crosses 75 % and 25 % of VDD within STEEP_V of
# input, the 5 mV sweep has one or two points on the transition (buffered outputs, mux S paths:
# 3 to 6 mV wide; mux2i's S path VIL and VIH came out 4 and 7 mV off); a second sweep of
# REFINE_STEP_V steps over +-REFINE_HALF_V around it resolves them. Every sweep writes every
# node, so a steep node within REFINE_SHARE_V of the last refined centre is served by that sweep.
STEEP_V, REFINE_HALF_V, REFINE_STEP_V, REFINE_SHARE_V = 0.03, 0.015, 0.0005, 0.008


def _refine(tag, nodes):
    """Returns the lines that measure each node's 75 % and 25 % crossings on the coarse sweep and
    sweep finely around each steep one not served by the last, appending to vtc_TAG_fine.dat."""
    hi, lo = 0.75 * VDD_V, 0.25 * VDD_V
    b = [f"meas dc xa_{j} when v({n})={hi:g}" for j, n in enumerate(nodes)]
    b += [f"meas dc xb_{j} when v({n})={lo:g}" for j, n in enumerate(nodes)]
    b += ["set cplot = $curplot", "set appendwrite", "let rc = -1"]
    for j in range(len(nodes)):
        b += ["setplot $cplot", f"let c = (xa_{j} + xb_{j}) / 2",
              f"if abs(xb_{j} - xa_{j}) < {STEEP_V:g} and abs(c - rc) > {REFINE_SHARE_V:g}",
              "let rc = c", f"let rlo = c - {REFINE_HALF_V:g}", f"let rhi = c + {REFINE_HALF_V:g}",
              f"dc Vsw $&rlo $&rhi {REFINE_STEP_V:g}",
              f"wrdata vtc_{tag}_fine.dat {_vecs(nodes)}", "end"]
    return b + ["unset appendwrite"]


def _probes(corner):
    """Returns the measures of the reference devices' currents at a corner."""
    return [f"meas dc idn_{corner} find i(vpn) at=0", f"meas dc idp_{corner} find i(vpp) at=0"]


def _wrap(body):
    """Returns a control-only script around BODY lines."""
    return "\n".join(["* vetrama characterisation control", ".control", "set wr_singlescale",
                      "set wr_vecnames", "set numdgt=7"] + body + ["quit", ".endc", ".end"]) + "\n"


def _vecs(nodes):
    """Returns the wrdata vector list of VTC nodes."""
    return " ".join(["v(vin)"] + [f"v({n})" for n in nodes])


# Quasi-static ramp of Vsw (Monte Carlo VTCs, and once at tt against the DC sweep): 18 mV/us
# (one 0.25 us step = 4.5 mV) through the window RAMP_WINDOW_V where every VM, VIL and VIH of these
# cells lies (a figure outside it, or within RAMP_GUARD_V of its edges, is a named error), and
# RAMP_FAST times faster outside it, where the output sits at its rail: about 200 time points
# instead of the 408 of a uniform ramp, the same resolution where the figures are read. The
# window holds the figures of 200 mismatch samples of every cell with 100 mV to spare (lowest
# VIL about 600 mV, highest VIH about 1010 mV).
RAMP_RATE_V_PER_US, RAMP_MAX_STEP_US, RAMP_FAST = 0.018, 0.25, 10
RAMP_WINDOW_V, RAMP_GUARD_V = (0.45, 1.25), 0.05


def ramp_points():
    """Returns the (time us, volts) corners of the Vsw ramp 0 -> VDD."""
    lo, hi = RAMP_WINDOW_V
    fast = RAMP_RATE_V_PER_US * RAMP_FAST
    t1 = lo / fast
    t2 = t1 + (hi - lo) / RAMP_RATE_V_PER_US
    t3 = t2 + (VDD_V - hi) / fast
    return [(0.0, 0.0), (t1, lo), (t2, hi), (t3, VDD_V)]


def ramp_stop_us():
    """Returns the time the ramp reaches VDD (us)."""
    return ramp_points()[-1][0]


def _ramp():
    """Returns the tran command of a quasi-static VTC (Vsw from 0 to VDD along ramp_points)."""
    return f"tran {RAMP_MAX_STEP_US}u {ramp_stop_us():.6g}u 0 {RAMP_MAX_STEP_US}u"


def mc_script(nodes, mc_n, corners, refine=True):
    """Returns the VTC script: nominal VTC by DC sweep (vtc_tt.dat) and by the quasi-static ramp
    (vtc_ttr.dat, to show they agree), each steep VTC refined (_refine); MC_N mismatch samples by the ramp (vtc_mc.dat: a DC sweep
    takes 8 to 25 Newton iterations a point on these cells, a ramp about 3); then the DC sweep
    at each further corner (vtc_<corner>.cir to vtc_<corner>.dat). REFINE: the steep-VTC sweeps
    (not for the tie cell, whose outputs never cross)."""
    b = [f"setseed {SEED}", "source vtc_tt.cir", "alterparam mc_mm_switch=0", "mc_source",
         _sweep()] + _probes("tt") + [f"wrdata vtc_tt.dat {_vecs(nodes)}"] + (_refine("tt", nodes) if refine else []) + \
        ["echo char-mark tt-done"]
    if mc_n:
        b += [_ramp(), f"wrdata vtc_ttr.dat {_vecs(nodes)}",
              "alterparam mc_mm_switch=1", "set appendwrite", f"repeat {mc_n}", "mc_source",
              _ramp(), f"wrdata vtc_mc.dat {_vecs(nodes)}", "end",
              "unset appendwrite", "echo char-mark mc-done"]
    for c in corners:
        b += [f"source vtc_{c}.cir", _sweep()] + _probes(c) + \
            [f"wrdata vtc_{c}.dat {_vecs(nodes)}"] + (_refine(c, nodes) if refine else []) + \
            [f"echo char-mark {c}-done"]
    return _wrap(b)


def tran_script(meas, plot_nodes):
    """Returns the transient script: one tran, its measures, the plotted nodes to tran_tt.dat."""
    b = ["source tran_tt.cir", f"tran {TRAN_STEP_PS}p {TRAN_STOP_PS}p 0 {TRAN_MAX_STEP_PS}p"]
    b += [f"meas tran {n} {body}" for n, _, body in meas]
    b += ["wrdata tran_tt.dat " + " ".join(f"v({n})" for n in plot_nodes), "echo char-mark tran-done"]
    return _wrap(b)


def ring_script(meas):
    """Returns the ring script: one tran, the period measures, a ring node to ring_tt.dat."""
    b = ["source ring_tt.cir", f"tran {TRAN_STEP_PS}p {RING_STOP_PS}p 0 {RING_MAX_STEP_PS}p"]
    b += [f"meas tran {n} {body}" for n, _, body in meas]
    b += ["wrdata ring_tt.dat v(r_pex_0) v(r_nopex_0)", "echo char-mark ring-done"]
    return _wrap(b)
