"""ngspice control scripts. Each process loads one deck once (the kit models take ~3 s; a
second `source` in the same process is slower still) and loops inside it:
 mc.sp     vtc_tt.cir (kit tt_mm): nominal VTC with mismatch off (alterparam + mc_source), then
           MC samples with it on (each mc_source re-draws; fixed seed) by a quasi-static ramp;
 tran.sp   tran_tt.cir: every delay and enable transient, then its measures;
 ring.sp   ring_tt.cir: the ring oscillators;
 <c>.sp    the library-wide VTC deck of corner c (every cell in one sweep)."""
from benches import RING_STOP_PS, SWEEP_STEP_V, TRAN_STOP_PS
from cells import VDD_V

SEED = 20240515
# time steps: 10 ps max step moved no tp of mux2_1 by more than 0.4 ps from a 2 ps max step
TRAN_STEP_PS, TRAN_MAX_STEP_PS = 1, 10
RING_MAX_STEP_PS = 5


def _sweep():
    """Returns the dc command of every VTC."""
    return f"dc Vsw 0 {VDD_V} {SWEEP_STEP_V}"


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


RAMP_US, RAMP_MAX_STEP_US = 100, 0.25   # quasi-static ramp 0 to VDD: ~4.5 mV per time step


def _ramp():
    """Returns the tran command of a quasi-static VTC (Vsw ramps 0 to VDD in RAMP_US)."""
    return f"tran {RAMP_MAX_STEP_US}u {RAMP_US}u 0 {RAMP_MAX_STEP_US}u"


def mc_script(nodes, mc_n):
    """Returns the tt script: nominal VTC by DC sweep (vtc_tt.dat) and by the quasi-static ramp
    (vtc_ttr.dat, to show they agree); then MC_N mismatch samples by the ramp (vtc_mc.dat): a DC
    sweep takes 8 to 25 Newton iterations a point on these cells, a ramp about 3."""
    b = [f"setseed {SEED}", "source vtc_tt.cir", "alterparam mc_mm_switch=0", "mc_source",
         _sweep()] + _probes("tt") + [f"wrdata vtc_tt.dat {_vecs(nodes)}", "echo char-mark tt-done"]
    if mc_n:
        b += [_ramp(), f"wrdata vtc_ttr.dat {_vecs(nodes)}",
              "alterparam mc_mm_switch=1", "set appendwrite", f"repeat {mc_n}", "mc_source",
              _ramp(), f"wrdata vtc_mc.dat {_vecs(nodes)}", "end",
              "unset appendwrite", "echo char-mark mc-done"]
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


def corner_script(corner, nodes):
    """Returns the script of a library-wide corner deck: one sweep to vtc_CORNER.dat."""
    return _wrap([f"source vtc_{corner}.cir", _sweep()] + _probes(corner) +
                 [f"wrdata vtc_{corner}.dat {_vecs(nodes)}", f"echo char-mark {corner}-done"])
