# ----------------------------------------------------------------------------
# noise: the jitter budget's ISF and .noise runs
# ----------------------------------------------------------------------------
# Bench model's noise runs at the corner, at the N = 20 lock point (the code N = 20 chooses at vcal, vctrl where
# the window table gives N f_ref):
#   isf     vco_vi (i_vco at the bias's value) and ring (inlined from spice/ring.sp, so that its nodes r0..r7 are
#           reachable) with the lanes' loads, vctrl held; gaussian charge kicks into r0 (the stage output node): +Q and -Q at each of
#           M phases, +2 Q and -2 Q at every 6th (linearity), 38 in all; the phase shift of each kick from the
#           settled edges of r0..r7 before and after it. Gamma(theta) = 2 pi dt / T q_max / dq, q_max = C(r0) vdd
#   cnode   the same ring stopped (pd = 1): C(r0) from its admittance at 1 GHz (AC), for q_max
#   stage   .noise on M copies of the vco_stage that drives r0, its ports held at the node voltages of the
#           isf run's last cycle before the kicks at the M phases: each device's noise current into r0
#           (thermal and flicker), the internal nodes free
#   vco     .noise of bias and vco_vi at the lock point's vctrl: their noise referred to vctrl through
#           v(vtn) - v(vtp) (the ring's pull-down and pull-up starving gates weighed alike)
#   pump    .noise of the pump, up and dn on together at the lock point's vctrl, with bias: the output current
#           noise, averaged by the on fraction t_reset f_ref
#   vreg_dc the op of bias and vreg with a guess of the ring's load: the supply and pump runs' level, i_vco, vref
#   supply  vco_vi and the ring on an ideal supply stepped -5, +5, -5 mV about it: K_s = df / dvreg, and the
#           ring's mean current and its slope (its standing load on vreg); then vdd +10 mV with vreg held: K_d =
#           df / dvdd, the direct path (vco_vi's tuning outputs, the phase buffers' output stages, the bank's bits)
#   vreg    bias and vreg with that load: the op (vreg's level for the ring runs), H = vreg / vdd (.ac, bias's
#           vref on the same vdd) and vreg's own noise at its output (.noise: vreg's devices and the bias's)
# The ring runs (supply, cnode, lead, isf, stage) and vco_vi's run hold the ring's supply on an ideal source at
# vreg's level, so that vreg's noise enters once, through K_s (jitter_vreg_ps), and the supply line is apart.
# The model (model/noise.hpp) shapes each source with the loop at N = 20 and integrates 10 kHz .. 100 MHz.
import json
import math
import re
import subprocess
import time

import numpy as np

from . import circuit
from .measure import frequency_short, rises
from .bench import ROOT, BenchError
from .common import SBMODEL, echoed, parse_figures, run_op_retry, run_pool
from .params import FREF, ISEL, RING_VDD, T_RAMP, TMAX_RING

N_NOISE = 20                   # the lock point of the budget
TMAX_ISF = 3e-12               # lead and isf runs' largest step below RING_VDD of supply (ss): the ring's phase noise
                               # within 0.2% of 2 ps's, jitter_ps 2.513 -> 2.511 ps (model@ss, 2026-12-21 07:12); at or
                               # above it (ff) TMAX_RING, as 3 ps stopped the ring there (doc/failures.md, CI budget)
M_PHASES = 16                  # kick phases a cycle, each kicked with +Q and -Q (20 cost 2.9 core-minutes at ss)
LIN_EVERY = 6                  # every 6th phase (0, 6, 12) also with +2 Q and -2 Q: 38 kicks in all
SPAN = 1.12                    # cycles the phases are spread over: 0.06 a side for the period's drift
KICK_Q = 0.25e-15              # C: a few % of q_max = C(r0) vdd; the linearity set 2 Q
KICK_SIGMA = 1.5e-12           # s: a gaussian current pulse, 3.5 ps at half height, 1.8% of a period
T_LEAD = 1.5e-9                # the ring settles from its operating point (a 1.0 ns lead left 0.034 ps residuals)
T_PHASE = 0.5e-9               # the lead run goes on this long past T_LEAD: the period and phase the kicks are set by
SETTLE = 0.8                   # periods after a kick before its edges count (residual 0.03 ps rms at 0.5, 0.012 at 0.7)
GUARD = 4 * KICK_SIGMA         # an edge this close before a kick is left out
DRIFT_DEG = 3                  # the period's slow drift: a cubic in the cycle count
LOCAL = 2.5                    # periods of settled edges each side of a kick for its step
F_LO, F_HI, PER_DEC = 1e4, 1e8, 10   # the budget's grid: 41 points, log-spaced
F_TOP = 1e10                   # the pump's sweep reaches here, for the white level its gating aliases
NODES = 8                      # ring nodes alike: eight stage outputs, each with its own devices
KICK_NODE = "r0"
# pump devices left out of its on-state .noise (doc/jitter.md): with up and dn both on, the dummy node has no
# source and the servo runs open-loop, amplifying the dummy's leakage noise; in lock the servo's loop is closed
# and its own noise moves the dummy node, not the output current
CP_SERVO = ["nstn", "nsn1", "nsn2", "nsa1", "nsc1", "nsa2", "nsc2", "nstp", "nsp1", "nsp2", "nsq1", "nsq2",
            "rsa1s", "rsc1s", "rsa2s", "rsc2s", "rsq1s", "rsq2s", "rsa1", "rsa2", "rsd", "rz"]
CP_DUMMY_SWITCHES = [f"nt{u}{s}{t}" for u in "abc" for s in "vw" for t in "np"]
# the supply line and vreg's own noise (doc/jitter.md, "The ring's supply")
SUPPLY_STEP = 5e-3             # V: the supply run's levels -5, +5, -5 mV about vreg's level (the lead's hand run: 10 mV)
T_SUPPLY_MEAS = 0.8e-9         # each level's measuring window: about 4 periods, 16 edge trains
T_SUPPLY_SETTLE = 0.3e-9       # after a step: vco_vi's mirrors settle in about 100 ps (bench model's vctrl steps)
VDD_RMS = 1e-3                 # V rms: the supply line's stated white vdd noise, F_LO .. F_HI, one-sided
VREG_SHIFT = SUPPLY_STEP       # vreg's loaded level this far from the supply run's: the supply run again, there
LOAD_GUESS = 0.8e-3            # A: run vreg_dc's load, about the ring's mean current on vreg at the N = 20 lock point
                               # (815.8 uA at ss, model@ss 2026-12-21 19:35); with no load vreg rose to 0.665 V (vdd)
                               # there, 57.6 mV over its loaded level, and the supply run was made twice
ROWS = ["jitter_ps", "jitter_ring_ps", "jitter_vcovi_ps", "jitter_bias_ps", "jitter_cp_ps", "jitter_r1_ps",
        "jitter_vreg_ps", "jitter_supply_ps"]


def tmax_isf(vdd):
    """The lead and isf runs' largest step, by the supply."""
    return TMAX_ISF if vdd < RING_VDD else TMAX_RING


def grid(lo=F_LO, hi=F_HI, per_dec=PER_DEC):
    n = int(round(math.log10(hi / lo) * per_dec))
    return np.logspace(math.log10(lo), math.log10(hi), n + 1)


# ---- deck text ----
def subckt(text, name):
    """(ports, body lines) of .subckt NAME in a netlist's text; comments dropped, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"no .subckt {name} in the netlist")
    body = [ln.split("$")[0].strip() for ln in m.group(2).splitlines()]
    return m.group(1).split(), [ln for ln in body if ln and not ln.startswith("*")]


def inline(parent_text, name, conns):
    """The instance lines of parent NAME (which only instantiates) with its ports replaced by conns: its inner
    nodes become top-level nets."""
    ports, body = subckt(parent_text, name)
    if len(ports) != len(conns):
        raise BenchError(f"{name}: {len(conns)} connections for {len(ports)} ports")
    mp = dict(zip(ports, conns))
    out = []
    for ln in body:
        f = ln.split()
        if not f[0].lower().startswith("x"):
            raise BenchError(f"{name} holds a line that is not an instance: {ln}")
        out.append(" ".join([f[0]] + [mp.get(n, n) for n in f[1:-1]] + [f[-1]]))
    return "\n".join(out)


def instance(netlist_text, cell, name, conns):
    """An instance line of leaf CELL by port name: conns {port: net} names a net for each of its ports (more
    names may be given: a port that a block does not have yet, as vco_vi's vref)."""
    ports, _ = subckt(netlist_text, cell)
    missing = [p for p in ports if p.lower() not in conns]
    if missing:
        raise BenchError(f"{cell}: no net for port {', '.join(missing)} (its ports: {' '.join(ports)})")
    return f"{name} {' '.join(conns[p.lower()] for p in ports)} {cell}"


def bias_line(netlist_text):
    return instance(netlist_text, "bias", "xbias", {"pd": "pd", "i_cp": "i_cp", "i_amp": "i_amp", "i_vco": "i_vco",
                                                     "vcal": "vcal", "vref": "vref", "vdd": "vdd", "vss": "0"})


def vco_vi_line(netlist_text, vctrl, i_vco, supply):
    """vco_vi with its ring-side supply port vreg on `supply` and its vdd port (the tuning part's outputs) on vdd;
    before the ring moved to vreg, its one supply port vdd on `supply`."""
    ports, _ = subckt(netlist_text, "vco_vi")
    on_vreg = "vreg" in [p.lower() for p in ports]
    return instance(netlist_text, "vco_vi", "xvi", {"pd": "pd", "vctrl": vctrl, "i_vco": i_vco, "vtp": "vtp",
                                                     "vtn": "vtn", "pdb": "pdb", "vreg": supply,
                                                     "vdd": "vdd" if on_vreg else supply, "vref": "vref", "vss": "0"})


def ring_supply_net(ring_text):
    """The net of the ring's stages' supply: vreg when the ring has that port, else vdd."""
    ports, _ = subckt(ring_text, "ring")
    return "vreg" if "vreg" in [p.lower() for p in ports] else "vdd"


def stage_of(ring_lines, stage_ports, node):
    """The vco_stage instance that drives `node`: (its connections by port name, the port that is `node`)."""
    for ln in ring_lines.splitlines():
        f = ln.split()
        if f[-1] != "vco_stage":
            continue
        conns = dict(zip(stage_ports, f[1:-1]))
        for port in ("outp", "outn"):
            if conns.get(port) == node:
                return conns, port
    raise BenchError(f"no vco_stage drives {node}")


def kick_plan(t_rise, period, m=M_PHASES, q=KICK_Q, every=LIN_EVERY, span=SPAN):
    """Kick times and charges. At each of M phases spread over `span` cycles from -(span - 1)/2 after r0's
    rising crossing (so that a slow drift of the period, which moves the later phases, leaves no gap: the ring
    slowed 0.13 to 0.20 ps over the run at ss), +Q and two periods later -Q (the same phase): half their
    difference in h cancels the step that each kick shows whatever its sign (the time step's refinement at the
    pulse, 0.02 to 0.08 ps: doc/jitter.md); at every `every`-th phase also +2 Q and -2 Q (linearity). Each kick is
    followed by at least two periods of settled edges. t_rise: the lead run's last r0 rise; the kicks start a
    period later."""
    times, charges = [], []
    step = span / m
    t = t_rise + period * (1 - (span - 1) / 2 + step / 2)
    for k in range(m):
        sizes = (q, 2 * q) if k % every == 0 else (q,)
        for size in sizes:
            times += [t, t + 2 * period]
            charges += [size, -size]
            t += 4 * period
        t += period * step
    return np.array(times), np.array(charges)


def kick_source(node, times, charges, sigma=KICK_SIGMA):
    """A B source injecting gaussian current pulses of the given charges into node."""
    terms = [f"{q / (sigma * math.sqrt(2 * math.pi)):.6g}*exp(-((time-{t:.9g})/{sigma:.4g})^2/2)"
             for t, q in zip(times, charges)]
    return f"bkick 0 {node} i = " + "\n+ + ".join(terms)


def ring_deck(b, code, vctrl, op, netlist_text, kicks=None, pd=0, levels=None, vdd_levels=None):
    """vco_vi and the inlined ring at (code, vctrl) with the lanes' loads; vco_vi's reference i_vco a current
    source at the bias's value and vref a source at the bias's vref (the vreg_dc run's operating point: the bias's
    37 devices left out of the long runs); the ring's supply (vreg, which vco_vi shares) an ideal source at
    vreg's level op['vreg_v'] through a 0 V probe vmsup, or stepped through `levels` ((volts, starts): the supply
    run); vdd_levels (volts, starts): vdd stepped through a probe vmvdd, the bank's bits following it, as the
    logic's outputs do. With kicks (times, charges), the charge kicks into r0. Returns the body, the inlined ring's
    lines and vco_stage's ports. pd = 1: the ring stopped (vco_vi's power-down), every stage output at the supply."""
    if vdd_levels is None:
        codes = "\n".join(f"vb{i} b{i} 0 {circuit.level(b.vdd, (code >> i) & 1)}" for i in range(6))
    else:
        codes = "\n".join(f"bb{i} b{i} 0 v = v(vdd)*{(code >> i) & 1}" for i in range(6))
    ring_text = (ROOT / "spice" / "ring.sp").read_text()
    ring_ports, _ = subckt(ring_text, "ring")
    net = ring_supply_net(ring_text)
    ring_lines = inline(ring_text, "ring", ["0" if p.lower() == "vss" else p.lower() for p in ring_ports])
    if levels is None:
        sup = f"vsup {net}_s 0 {op['vreg_v']:.6g}" if net != "vdd" else f"vsup {net}_s 0 {{vdd}}"
    else:
        sup = circuit.steps(f"{net}_s", *levels)
    vdd_line = "vdd vdd 0 {vdd}" if net != "vdd" else ""
    if vdd_levels is not None:
        if net == "vdd":
            raise BenchError("ring deck: vdd stepped apart from the ring's supply, but the ring is on vdd")
        vdd_line = circuit.steps("vdd_s", *vdd_levels) + "\nvmvdd vdd_s vdd 0"
    body = f"""{vdd_line}
* the ring's supply (vco_vi's too), ideal, through a probe of its current
{sup}
vmsup {net}_s {net} 0
vpd pd 0 {circuit.level(b.vdd, pd)}
* the bias's i_vco and vref at this corner (i_vco's sink, as the bias's output)
ivco i_vco 0 dc {op['i_vco_a']:.6g}
vvref vref 0 {op['vref_v']:.6g}
vctrl vctrl 0 {vctrl:.6g}
{vco_vi_line(netlist_text, "vctrl", "i_vco", net)}
* the ring, inlined from spice/ring.sp
{ring_lines}
{circuit.lane_loads()}
{codes}"""
    if kicks is not None:
        body += f"\n* charge kicks into {KICK_NODE}\n" + kick_source(KICK_NODE, *kicks)
    stage_ports, _ = subckt(netlist_text, "vco_stage")
    return body, ring_lines, stage_ports


def supply_plan(v0, step=SUPPLY_STEP, lead=T_LEAD, settle=T_SUPPLY_SETTLE, meas=T_SUPPLY_MEAS):
    """The supply run's levels v0 - step, v0 + step, v0 - step: (volts, starts), the measuring windows and the
    stop time. The first level holds the lead and a window; each later one a settling time and a window."""
    volts = [v0 - step, v0 + step, v0 - step]
    starts, windows, t = [], [], 0.0
    for k in range(3):
        starts.append(t)
        t += (lead if k == 0 else settle) + meas
        windows.append((t - meas, t - (T_RAMP if k < 2 else 0.0)))
    return (volts, starts), windows, t


def direct_plan(v0, vdd, step=SUPPLY_STEP, lead=T_LEAD, settle=T_SUPPLY_SETTLE, meas=T_SUPPLY_MEAS):
    """The supply run with vdd's own step after vreg's: vreg v0 - step, v0 + step, v0 - step, then held at v0 - step
    while vdd goes to vdd + 2 step and back: five levels. Returns (vreg volts, starts), (vdd volts, starts), the
    measuring windows and the stop time; levels 0..2 give K_s, levels 2..4 the direct path K_d = df / dvdd."""
    starts, windows, t = [], [], 0.0
    for k in range(5):
        starts.append(t)
        t += (lead if k == 0 else settle) + meas
        windows.append((t - meas, t - (T_RAMP if k < 4 else 0.0)))
    vreg = [v0 - step, v0 + step, v0 - step, v0 - step, v0 - step]
    vdds = [vdd, vdd, vdd, vdd + 2 * step, vdd]
    return (vreg, starts), (vdds, starts), windows, t


def window_mean(t, y, t_a, t_b):
    """The mean of a sampled y over [t_a, t_b] (trapezoid on its own points, the ends interpolated)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    sel = (t > t_a) & (t < t_b)
    tt = np.concatenate([[t_a], t[sel], [t_b]])
    yy = np.concatenate([[np.interp(t_a, t, y)], y[sel], [np.interp(t_b, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t_b - t_a))


def supply_step(t, waves, current, volts, windows, run="noise_supply", swing=None, direct=False):
    """The ring's frequency and mean supply current at each level of the supply run: f from the 16 edge trains
    of the eight ring nodes in the level's window (crossings of half the ring's swing: the level itself, or
    `swing` when another supply is stepped), the current averaged over the whole periods of r0 (waves[0]) in that
    window. With levels lo, hi, lo: K_s = df/dv and g = dI/dv from hi against the mean of the two lo levels (a slow
    drift of the ring cancels), f and I at the middle voltage. direct: the stepped supply is vdd (K_d, of either
    sign). Returns dict(ks, g, f_mid, i_mid, v_mid, f, i)."""
    if len(volts) != 3 or len(windows) != 3 or not volts[0] == volts[2] < volts[1]:
        raise BenchError(f"run {run}: the levels are not lo, hi, lo: {volts}")
    fs, cur = [], []
    for v, (lo, hi) in zip(volts, windows):
        half = (swing if swing is not None else v) / 2
        fs.append(frequency_short(t, waves, half, lo, hi, run, f"the ring at a supply of {v:.4f} V"))
        r = rises(t, waves[0], half, lo, hi)
        if len(r) < 2:
            raise BenchError(f"run {run}: r0 has {len(r)} rising edges between {lo * 1e9:.3f} and {hi * 1e9:.3f} ns")
        cur.append(window_mean(t, current, r[0], r[-1]))
    dv = volts[1] - volts[0]
    f_lo, i_lo = 0.5 * (fs[0] + fs[2]), 0.5 * (cur[0] + cur[2])
    ks, g = (fs[1] - f_lo) / dv, (cur[1] - i_lo) / dv
    if not direct and not ks > 0:
        raise BenchError(f"run {run}: the ring does not speed up with its supply (df/dv {ks:.4g} Hz/V)")
    if not min(cur) > 0:
        raise BenchError(f"run {run}: the ring's supply current {min(cur) * 1e6:.3f} uA is not a load")
    return dict(ks=ks, g=g, f_mid=0.5 * (fs[1] + f_lo), i_mid=0.5 * (cur[1] + i_lo),
                v_mid=0.5 * (volts[0] + volts[1]), f=fs, i=cur)


def vreg_deck(netlist_text, vctrl, load=None, ac=True):
    """bias and vreg, bias's vref on the same vdd (the .ac and .noise input, AC 1); the ring, vco_vi and the
    buffers on vreg as one standing load, a B source drawing the ring's mean current with its slope (load =
    (i_mid, g, v_mid) from the supply run; None: no load); vco_vi sinks the bias's i_vco, on a copy of vreg that
    does not load it (its current is in the load). op: vreg's level, vref and i_vco; ac: H = vreg / vdd from
    F_LO to F_HI and vreg's output noise by device."""
    i0, g, v0 = load or (0.0, 0.0, 0.0)
    body = f"""vdd vdd 0 dc {{vdd}} ac 1
vpd pd 0 0
* the pump's and its amplifier's mirror inputs, held as a diode-connected PMOS would hold them (bench loads)
rlcp vdd i_cp 30k
rlamp vdd i_amp 60k
{bias_line(netlist_text)}
{instance(netlist_text, "vreg", "xvreg", {"pd": "pd", "vref": "vref", "vdd": "vdd", "vreg": "vreg", "vss": "0"})}
* the ring's standing load at the lock point (noiseless)
bload vreg 0 i = {i0:.6g}+{g:.6g}*(v(vreg)-{v0:.6g})
evx vreg_copy 0 vreg 0 1
vctrl vctrl 0 {vctrl:.6g}
vmvco i_vcox i_vco 0
{vco_vi_line(netlist_text, "vctrl", "i_vcox", "vreg_copy")}"""
    ctl = ("op\nlet vr = v(vreg)\necho vreg_v = $&vr\nlet vf = v(vref)\necho vref_v = $&vf\n"
           "let ivco = i(vmvco)\necho i_vco_a = $&ivco\n")
    if ac:
        ctl += (f"ac dec {PER_DEC} {F_LO:g} {F_HI:g}\nlet hre = real(v(vreg))\nlet him = imag(v(vreg))\n"
                f"set wr_singlescale\nset wr_vecnames\noption numdgt=10\nwrdata vreg_ac.dat hre him\n"
                f"noise v(vreg) vdd dec {PER_DEC} {F_LO:g} {F_HI:g} 1\n"
                f"setplot noise1\nwrdata vreg_noise.dat all\n")
    return body, ctl + "echo analyses_done = 1"


def vreg_transfer(d, f):
    """H = vreg / vdd on the grid f from the vreg run's .ac data (hre, him)."""
    fa = np.asarray(d.get("frequency", []), float)
    if len(fa) != len(f) or np.max(np.abs(fa / f - 1)) > 1e-6:
        raise BenchError(f"run noise_vreg: {len(fa)} ac frequencies, not the {len(f)} of the grid")
    if "hre" not in d or "him" not in d:
        raise BenchError("run noise_vreg: no hre and him in its ac data")
    h = np.asarray(d["hre"], float) + 1j * np.asarray(d["him"], float)
    if not np.all(np.isfinite(h)) or np.any(np.abs(h) <= 0) or np.any(np.abs(h) > 10):
        raise BenchError(f"run noise_vreg: |vreg / vdd| {np.min(np.abs(h)):.3g} .. {np.max(np.abs(h)):.3g}")
    return h


def vreg_noise(d, f):
    """vreg's own output noise from the vreg run's .noise data: its devices' PSD and the bias's (vref's), and the
    rest (vco_vi on its copy of vreg, the bench loads: left out)."""
    dev, tot = device_spectra(d, f, "noise_vreg")
    own = group(dev, "xvreg.")
    ref = group(dev, "xbias.")
    rest = tot - own - ref
    return own, ref, rest, tot


STAGE_RAILS = ("vdd", "vreg", "vss", "pdb")   # vco_stage's supply (vreg since the ring moved to it), ground and
                                               # keepers' gate (pdb, at the supply while the ring runs) ports
RING_VECTORS = [f"v(r{k})" for k in range(8)] + ["v(vtp)", "v(vtn)", "v(vctrl)"]
F_CNODE = 1e9                  # Hz: C(r0) from the admittance at r0 here


def cnode_control():
    """The ring stopped (pd = 1, r0 low): C(r0) = Im(Y) / omega at F_CNODE, Y the admittance into r0 (an AC
    current of 1 A in, v(r0) out); q_max = C(r0) vdd."""
    return (f"op\nac lin 1 {F_CNODE:g} {F_CNODE:g}\nlet y = 1/v({KICK_NODE})\n"
            f"let cn = imag(y)/(2*pi*{F_CNODE:g})\necho c_node_f = $&cn\necho analyses_done = 1")




def lead_timing(edges, t_from, t_to):
    """The ring's period (least squares over the 16 edge trains between t_from and t_to, two edges a train at
    least) and r0's last rise."""
    rows = []
    for c, e in enumerate(edges):
        e = np.asarray(e, float)
        e = e[(e >= t_from) & (e <= t_to)]
        rows += [(c, n, t) for n, t in enumerate(e)]
    counts = np.bincount([c for c, _, _ in rows], minlength=len(edges))
    if counts.min() < 2:
        raise BenchError(f"lead run: {len(rows)} edges, {counts.min()} in a train, between {t_from * 1e9:.3f} and "
                         f"{t_to * 1e9:.3f} ns: the ring does not run")
    rows = np.array(rows)
    a = np.zeros((len(rows), 1 + len(edges)))
    a[:, 0] = rows[:, 1]
    a[np.arange(len(rows)), 1 + rows[:, 0].astype(int)] = 1
    sol, *_ = np.linalg.lstsq(a, rows[:, 2], rcond=None)
    r0 = np.asarray(edges[0], float)
    r0 = r0[(r0 >= t_from) & (r0 <= t_to)]
    return float(sol[0]), float(r0[-1])


# ---- ISF from the kicks ----
def crossings(t, v, level, rise):
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rise else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def ring_edges(d, vdd, nodes=8):
    """Crossings of vdd/2 of r0..r7, rising and falling: 16 edge trains, r0's rising first."""
    out = []
    for k in range(nodes):
        name = f"v(r{k})"
        if name not in d:
            raise BenchError(f"isf run: no vector {name}")
        for rise in (True, False):
            out.append(crossings(d["time"], d[name], vdd / 2, rise))
    return out


def kick_offsets(edges, kicks, t_start, t_period, settle=SETTLE, guard=GUARD, deg=DRIFT_DEG):
    """Edge trains e_c (c = 0..15, c = 0 r0's rising) of a ring kicked at `kicks`. Every settled edge (after
    t_start, not within `settle` periods after a kick nor `guard` before one) is
    t = o_j + P(n) + d_c, n its index in its train, P a polynomial without constant (P'(0) the period),
    d_c the train's offset, o_j the offset of window j (after kick j - 1, o_0 = 0): least squares.
    Returns the period, the offsets o_0..o_K, a function giving train c's n-th edge in window j, the residual
    rms and the count of edges a window."""
    kicks = np.asarray(kicks, float)
    nk, nt = len(kicks), len(edges)
    rows = []
    first = [np.asarray(e, float)[np.asarray(e, float) >= t_start] for e in edges]
    if any(len(e) == 0 for e in first):
        raise BenchError("isf run: an edge train has no edge after the lead")
    for c, e in enumerate(first):
        # a common cycle count: a train whose first edge comes a period or more after r0's first counts from 1
        base = int(np.floor((e[0] - first[0][0]) / t_period + 1e-6))
        for i, t in enumerate(e):
            n = base + i
            j = int(np.searchsorted(kicks, t))
            if j > 0 and t < kicks[j - 1] + settle * t_period:
                continue
            if j < nk and t > kicks[j] - guard:
                continue
            rows.append((c, n, j, t))
    if not rows:
        raise BenchError("isf run: no settled edge")
    rows = np.array(rows)
    c, n, j, t = rows[:, 0].astype(int), rows[:, 1], rows[:, 2].astype(int), rows[:, 3]
    count = np.bincount(j, minlength=nk + 1)
    if count.min() < 4:
        raise BenchError(f"isf run: window {int(np.argmin(count))} holds {count.min()} settled edges (fewer than 4)")
    if len(set(c)) != nt:
        raise BenchError(f"isf run: {nt - len(set(c))} of {nt} edge trains have no settled edge")
    scale = max(n.max(), 1.0)
    a = np.zeros((len(t), deg + nt + nk))
    for p in range(deg):
        a[:, p] = (n / scale) ** (p + 1)
    a[np.arange(len(t)), deg + c] = 1
    after = np.nonzero(j > 0)[0]
    a[after, deg + nt + j[after] - 1] = 1
    sol, *_ = np.linalg.lstsq(a, t, rcond=None)
    res = t - a @ sol
    period = float(np.sum(sol[:deg]) / scale)     # the mean period over the run (the drift polynomial's chord)
    if not 0.5 * t_period < period < 2 * t_period:
        raise BenchError(f"isf run: period {period * 1e12:.2f} ps against {t_period * 1e12:.2f} ps planned")
    offsets = np.concatenate([[0.0], sol[deg + nt:]])
    poly, d_c = sol[:deg], sol[deg:deg + nt]

    def edge(train, index, window):
        x = index / scale
        return offsets[window] + sum(poly[p] * x ** (p + 1) for p in range(deg)) + d_c[train]

    # each kick's step from its two windows alone (at most LOCAL periods each side), the whole run's cubic and
    # trains' offsets taken out, with a slope of their own: the ring's slow drift (the bias settling) is not
    # quite a cubic over the whole run
    drift = a[:, :deg] @ poly
    steps = np.zeros(nk)
    for k in range(nk):
        before = (j == k) & (t > kicks[k] - LOCAL * t_period)
        after = (j == k + 1) & ((k + 1 == nk) | (t < kicks[k] + (LOCAL + settle) * t_period))
        sel = before | after
        a_k = np.column_stack([np.ones(sel.sum()), n[sel] - n[sel].mean(), (j[sel] == k + 1).astype(float)])
        sol_k, *_ = np.linalg.lstsq(a_k, t[sel] - d_c[c[sel]] - drift[sel], rcond=None)
        steps[k] = sol_k[2]
    drift_s = float(sum((p + 1) * sol[p] for p in range(deg)) / scale - sol[0] / scale)   # last period - first
    return period, offsets, edge, float(np.sqrt(np.mean(res ** 2))), count, steps, drift_s


def isf_from_kicks(edges, kicks, charges, t_start, t_period):
    """Each kick's phase theta (cycles after r0's rising crossing) and h = dphi / dq (rad/C, positive when the
    kick advances the ring): dphi = -2 pi (o_after - o_before) / T."""
    period, offsets, edge, rms, count, steps, drift = kick_offsets(edges, kicks, t_start, t_period)
    r0 = np.asarray(edges[0], float)
    theta, h = [], []
    for k, (tk, q) in enumerate(zip(kicks, charges)):
        n = int(np.searchsorted(r0, tk)) - 1       # r0's last rise before the kick
        if n < 0:
            raise BenchError(f"isf run: no r0 rise before kick {k}")
        n = n - int(np.sum(r0 < t_start))          # its index in the train after t_start
        tr = edge(0, n, k)
        if tr > tk:
            tr = edge(0, n - 1, k)
        th = (tk - tr) / period
        if not -0.05 <= th < 1.05:
            raise BenchError(f"isf run: kick {k} at {th:.3f} of a cycle after r0's rise")
        theta.append(th % 1.0)
        dt = steps[k]
        h.append(-2 * math.pi * dt / period / q)
    return dict(period=period, theta=np.array(theta), h=np.array(h), residual=rms, count=count, drift=drift)


def combine(theta, h, charges):
    """Kicks in pairs (+q, -q) at one phase: h = (h(+q) + h(-q)) / 2, the step that both show whatever their sign
    cancelled; pairs of 2 Q follow a pair of Q at the same phase. Returns theta and h of the Q pairs, the
    linearity max |h_2Q - h_Q| / max |h_Q| over the phases that have both, and each pair's sign-free step as a
    time (s, h's half difference times q T / 2 pi)."""
    theta, h, charges = (np.asarray(x, float) for x in (theta, h, charges))
    if len(h) % 2 or len(theta) != len(h) or len(charges) != len(h):
        raise BenchError(f"isf run: {len(h)} kicks read, not pairs")
    q1, q2 = charges[0::2], charges[1::2]
    if np.any(q1 <= 0) or np.any(np.abs(q1 + q2) > 1e-6 * q1):
        raise BenchError("isf run: the kicks are not pairs of +q and -q")
    t1, t2 = theta[0::2], theta[1::2]
    dth = (t2 - t1 + 0.5) % 1.0 - 0.5
    if np.max(np.abs(dth)) > 0.02:
        raise BenchError(f"isf run: a pair of kicks differs by {np.max(np.abs(dth)):.3f} cycles in phase")
    th = (t1 + dth / 2) % 1.0
    hp = 0.5 * (h[0::2] + h[1::2])
    step = 0.5 * (h[0::2] - h[1::2]) * q1          # rad: the phase step common to both signs
    small = np.isclose(q1, q1.min(), rtol=1e-6, atol=0)
    big = ~small
    if small.sum() < 3:
        raise BenchError("isf run: fewer than three phases kicked with the small charge")
    dev = []
    for i in np.nonzero(big)[0]:
        if i == 0 or not small[i - 1] or abs((th[i] - th[i - 1] + 0.5) % 1.0 - 0.5) > 0.02:
            raise BenchError(f"isf run: the pair of 2 Q at {th[i]:.3f} follows no pair of Q at its phase")
        dev.append(abs(hp[i] - hp[i - 1]))
    if not dev:
        raise BenchError("isf run: no phase kicked with two charge sizes")
    lin = float(max(dev) / np.max(np.abs(hp[small])))
    return th[small], hp[small], lin, step


def periodic_weights(theta):
    """Trapezoid weights of samples at theta (cycles, any order) over one period; they sum to 1."""
    theta = np.asarray(theta, float) % 1.0
    order = np.argsort(theta)
    s = theta[order]
    if len(s) < 3 or np.any(np.diff(s) <= 0):
        raise BenchError("ISF: fewer than three distinct phases")
    gaps = np.diff(np.concatenate([s, [s[0] + 1.0]]))
    w_sorted = 0.5 * (gaps + np.roll(gaps, 1))
    w = np.empty_like(w_sorted)
    w[order] = w_sorted
    return w


def isf_stats(theta, gamma):
    """rms and dc of Gamma over a period, from samples at theta (trapezoid, periodic)."""
    w = periodic_weights(theta)
    g = np.asarray(gamma, float)
    return float(np.sqrt(np.sum(w * g * g))), float(np.sum(w * g))


def bias_points(d, t_rise, period, theta, names):
    """The node voltages `names` at t_rise + theta T (theta in cycles) from the run's data."""
    t = d["time"]
    out = []
    for th in theta:
        at = t_rise + th * period
        if not t[0] <= at <= t[-1]:
            raise BenchError(f"isf run: bias point at {at * 1e9:.4f} ns is outside the run")
        out.append({n: float(np.interp(at, t, d[f"v({n})"])) for n in names})
    return out


# ---- .noise decks and their data ----
def stage_deck(b, stage_ports, conns, sense_port, points, devices, v_supply=None):
    """M copies of vco_stage, each with its ports held at one bias point and its supply port at the ring's supply
    (v_supply, V; None: the corner's vdd); the noise currents into the sensed port (r0) of all copies summed by
    chained CCVS: each device's own contribution is kept by ngspice."""
    lines = ["vdd vdd 0 dc {vdd} ac 1" if v_supply is None else f"vdd vdd 0 dc {v_supply:.6g} ac 1"]
    signal = [p for p in stage_ports if p not in STAGE_RAILS]
    for m, pt in enumerate(points):
        nets = []
        for p in stage_ports:
            if p in ("vdd", "vreg", "pdb"):
                nets.append("vdd")
            elif p == "vss":
                nets.append("0")
            else:
                nets.append(f"{p}_{m}")
        for p in signal:
            node = conns[p]
            if p == sense_port:
                lines.append(f"vh{p}_{m} {p}s_{m} 0 {pt[node]:.6g}")
                lines.append(f"vsense{m} {p}s_{m} {p}_{m} 0")
            else:
                lines.append(f"vh{p}_{m} {p}_{m} 0 {pt[node]:.6g}")
        lines.append(f"xs{m} {' '.join(nets)} vco_stage")
        prev = f"sum{m - 1}" if m else "0"
        lines.append(f"hsum{m} sum{m} {prev} vsense{m} 1")
    last = f"sum{len(points) - 1}"
    ctl = (f"noise v({last}) vdd dec {PER_DEC} {F_LO:g} {F_HI:g} 1\n"
           f"setplot noise1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
           f"wrdata stage_noise.dat all\necho analyses_done = 1")
    return "\n".join(lines), ctl


def vco_deck(b, vctrl, netlist_text, v_ring=None):
    """bias and vco_vi at vctrl (the input, AC 1) with the ring's bench loads on i_cp and i_amp, vco_vi's supply
    (the ring's) an ideal source at vreg's level v_ring (None: vco_vi on vdd, before the ring moved to vreg), so
    that vreg's noise stays out of vco_vi's (it enters through K_s); output v(vtn) - v(vtp); its op echoes
    i_vco, the bias's current into vco_vi."""
    ring_net = "vdd" if v_ring is None else "vreg"
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
* the pump's and its amplifier's mirror inputs, held as a diode-connected PMOS would hold them (bench loads)
rlcp vdd i_cp 30k
rlamp vdd i_amp 60k
{bias_line(netlist_text)}
{"" if v_ring is None else f"vsup vreg 0 {v_ring:.6g}"}
vctrl vctrl 0 dc {vctrl:.6g} ac 1
vmvco i_vcox i_vco 0
{vco_vi_line(netlist_text, "vctrl", "i_vcox", ring_net)}"""
    ctl = (f"op\nlet ivco = i(vmvco)\necho i_vco_a = $&ivco\n"
           f"noise v(vtn, vtp) vctrl dec {PER_DEC} {F_LO:g} {F_HI:g} 1\n"
           f"setplot noise1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
           f"wrdata vco_noise.dat all\necho analyses_done = 1")
    return body, ctl


def pump_deck(b, vctrl, netlist_text, v_ring=None):
    """The pump with up and dn on together at vctrl (held by a source), bias and vco_vi as in bench model's pump
    run, vco_vi (which sinks the bias's i_vco) on an ideal source at vreg's level v_ring (None: on vdd, before the
    ring moved to vreg; the vreg block here stopped the op at ff, doc/failures.md, Jitter); output: the current into
    vctrl through a CCVS."""
    per_dec_top = int(round(math.log10(F_TOP / F_LO) * PER_DEC))
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
{bias_line(netlist_text)}
{"" if v_ring is None else f"vsup vreg 0 {v_ring:.6g}"}
{vco_vi_line(netlist_text, "vcal", "i_vco", "vdd" if v_ring is None else "vreg")}
* up and dn on together, as while the pfd's reset pulse overlaps
vup up 0 {b.vdd}
vupb upb 0 0
vdn dn 0 {b.vdd}
vdnb dnb 0 0
ven en 0 {b.vdd}
visel0 isel0 0 {circuit.level(b.vdd, ISEL[0])}
visel1 isel1 0 {circuit.level(b.vdd, ISEL[1])}
vcs vcs 0 dc {vctrl:.6g} ac 1
vm vcs vcp 0
hout iout 0 vm 1
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vcp vdd 0 cp"""
    ctl = (f"op\nlet inet = i(vm)\necho pump_on_net_a = $&inet\n"
           f"noise v(iout) vcs dec {PER_DEC} {F_LO:g} {F_TOP:g} 1\n"
           f"setplot noise1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
           f"wrdata pump_noise.dat all\necho analyses_done = 1")
    return body, ctl, per_dec_top


def device_path(key):
    """A device's flattened name without ngspice's kind prefix: n.xcp.nsap -> xcp.nsap, r.xvi.rg -> xvi.rg."""
    return key[2:] if re.match(r"^[a-z]\.", key) else key


def device_spectra(d, f_expect, run):
    """Per-device output noise from a .noise run's wrdata (pts_per_summary set): {device: (total, flicker)} as
    PSDs (squared), device by its path (xcp.nsap), and the total PSD. A device is a vector onoise_NAME with an
    onoise_NAME_1overf beside it; the devices must sum to the total."""
    if "frequency" not in d or "onoise_spectrum" not in d:
        raise BenchError(f"run {run}: no frequency or onoise_spectrum in its data")
    f = np.asarray(d["frequency"], float)
    if len(f) != len(f_expect) or np.max(np.abs(f / f_expect - 1)) > 1e-6:
        raise BenchError(f"run {run}: {len(f)} frequencies, not the {len(f_expect)} of the grid")
    out = {}
    for name, v in d.items():
        if not name.startswith("onoise_") or name + "_1overf" not in d:
            continue
        tot = np.asarray(v, float) ** 2
        flk = np.asarray(d[name + "_1overf"], float) ** 2
        if not (np.all(np.isfinite(tot)) and np.all(np.isfinite(flk))):
            raise BenchError(f"run {run}: {name} is not finite")
        out[device_path(name[len("onoise_"):])] = (tot, np.minimum(flk, tot))
    if not out:
        raise BenchError(f"run {run}: no device's noise in its data (pts_per_summary)")
    total = np.asarray(d["onoise_spectrum"], float) ** 2
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise BenchError(f"run {run}: onoise_spectrum is not finite and positive")
    parts = sum(t for t, _ in out.values())
    if np.max(np.abs(parts / total - 1)) > 1e-3:
        raise BenchError(f"run {run}: the devices' noise sums to {np.max(parts / total):.4f} of the total")
    return out, total


def stage_spectra(dev, m_points, devices):
    """White and flicker PSDs of each stage device at each bias point: white = total - flicker (its mean over the
    grid), flicker by frequency. devices: {name: 'p' or 'n'}. Returns arrays [m, device] and [m, device, f]."""
    names = sorted(devices)
    f_len = len(next(iter(dev.values()))[0])
    white = np.zeros((m_points, len(names)))
    flick = np.zeros((m_points, len(names), f_len))
    for m in range(m_points):
        for k, nm in enumerate(names):
            key = f"xs{m}.{nm}"
            if key not in dev:
                raise BenchError(f"stage run: no noise of device {key}")
            tot, fl = dev[key]
            white[m, k] = float(np.mean(tot - fl))
            flick[m, k] = fl
    known = {f"xs{m}.{nm}" for m in range(m_points) for nm in names}
    other = [k for k in dev if k not in known and np.max(dev[k][0]) > 0]
    if other:
        raise BenchError(f"stage run: noise from devices not in vco_stage's list: {', '.join(sorted(other)[:4])}")
    return names, white, flick


def ring_phase_noise(f, theta, h, white, flick, signs, nodes=NODES):
    """The free-running ring's single-sided phase noise (rad^2/Hz) at offsets f, white and flicker parts:
    white:   nodes x sum_d <h^2 S_w,d> / (2 pi f)^2            (the noise modulated by each bias point)
    flicker: nodes x sum_d <h s_d sqrt(S_f,d(f))>^2 / (2 pi f)^2   (through the effective ISF's dc value)
    h (rad/C) and the bias points at the same phases theta; s_d the sign of device d's current into the node
    (+1 a pull-up, -1 a pull-down); <> the average over a period."""
    f = np.asarray(f, float)
    w = periodic_weights(theta)
    h = np.asarray(h, float)
    white = np.asarray(white, float)
    flick = np.asarray(flick, float)
    signs = np.asarray(signs, float)
    if white.shape != (len(h), len(signs)) or flick.shape != (len(h), len(signs), len(f)):
        raise BenchError("ring noise: the bias points and the ISF's phases do not match")
    if np.any(white < 0) or np.any(flick < 0):
        raise BenchError("ring noise: a negative noise density")
    s_white = nodes * np.sum(w[:, None] * h[:, None] ** 2 * white) / (2 * np.pi * f) ** 2
    dc = np.einsum("m,m,d,mdf->df", w, h, signs, np.sqrt(flick))
    s_flick = nodes * np.sum(dc ** 2, axis=0) / (2 * np.pi * f) ** 2
    per_device_white = nodes * np.sum(w[:, None] * h[:, None] ** 2 * white, axis=0)
    return s_white, s_flick, per_device_white, nodes * dc ** 2


def gated(s_on, f, d_on, f_hf_lo, f_hf_hi):
    """A noise current present a fraction d_on of each reference period (the pump's on time): at offsets far
    below f_ref, d^2 S(f) + d (1 - d) S_hf, S_hf the median of S over f_hf_lo .. f_hf_hi (the harmonics of the
    gating fold the white level down)."""
    if not 0 < d_on < 1:
        raise BenchError(f"pump: on fraction {d_on}")
    sel = (f >= f_hf_lo) & (f <= f_hf_hi)
    if not sel.any():
        raise BenchError("pump: no frequency of the sweep between f_ref and 1 / (2 t_reset)")
    s_hf = float(np.median(s_on[sel]))
    return d_on ** 2 * s_on + d_on * (1 - d_on) * s_hf


def lock_vctrl(grid_v, f_hz, target):
    """vctrl where f(vctrl) = target on a measured window table (f rising), by linear interpolation."""
    v, f = np.asarray(grid_v, float), np.asarray(f_hz, float)
    if np.any(np.diff(f) <= 0):
        raise BenchError("window table: f does not rise with vctrl")
    if not f[0] <= target <= f[-1]:
        raise BenchError(f"window table: {target / 1e9:.4f} GHz outside {f[0] / 1e9:.4f} .. {f[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, f, v))


def stage_devices(netlist_text):
    """The vco_stage's FinFETs and their kind: 'p' for pmos (a pull-up of the node), 'n' for nmos."""
    _, body = subckt(netlist_text, "vco_stage")
    out = {}
    for ln in body:
        f = ln.split()
        if f[0][0].lower() in "nm":
            model = f[5].lower()
            out[f[0].lower()] = "p" if "pmos" in model else "n" if "nmos" in model else None
            if out[f[0].lower()] is None:
                raise BenchError(f"vco_stage: device {f[0]} has model {f[5]}")
    if not out:
        raise BenchError("vco_stage holds no FinFET")
    return out


def group(dev, prefix, leave_out=()):
    """Sum of the devices' PSDs whose name starts with prefix (xcp.), less the listed ones."""
    tot = None
    for name, (t, _) in dev.items():
        if name.startswith(prefix) and name[len(prefix):] not in leave_out:
            tot = t if tot is None else tot + t
    if tot is None:
        raise BenchError(f"no device of {prefix}* in the noise data")
    return tot


def vco_referred(dv, f):
    """bias's and vco_vi's noise referred to vctrl from the vco run's .noise data: each group's output PSD over
    gain2 = onoise^2 / inoise^2 (the squared gain vctrl -> v(vtn) - v(vtp) at each frequency). Returns the two
    referred PSDs, gain2, the bench loads' output PSD (left out) and the total output PSD."""
    vdev, vtot = device_spectra(dv, f, "noise_vco")
    if "inoise_spectrum" not in dv:
        raise BenchError("run noise_vco: no inoise_spectrum in its data")
    gain2 = vtot / (np.asarray(dv["inoise_spectrum"], float) ** 2)
    s_vco = group(vdev, "xvi.") / gain2
    s_bias_v = group(vdev, "xbias.") / gain2
    loads = sum(t for n, (t, _) in vdev.items() if not n.startswith(("xvi.", "xbias.")))
    return s_vco, s_bias_v, gain2, loads, vtot


def pump_averaged(dp, f, t_reset):
    """The pump's and bias's current noise into vctrl from the pump run's .noise data (up and dn on together, the
    grid to F_TOP), averaged by the on fraction d_on = t_reset f_ref (gated), on the budget's grid f. Returns the
    pump's and bias's averaged PSDs, d_on, their on-state PSDs and the left-out servo and dummy switches' PSD."""
    fp = grid(F_LO, F_TOP)
    if len(f) > len(fp) or np.max(np.abs(fp[:len(f)] / f - 1)) > 1e-9:
        raise BenchError("noise_pump: the budget's grid is not the start of the pump's sweep")
    pdev, ptot = device_spectra(dp, fp, "noise_pump")
    for nm in CP_SERVO + CP_DUMMY_SWITCHES:
        if f"xcp.{nm}" not in pdev:
            raise BenchError(f"noise_pump: no device xcp.{nm}: spice/cp.sp changed; see CP_SERVO in bench/sb/noise.py")
    s_cp_on = group(pdev, "xcp.", CP_SERVO + CP_DUMMY_SWITCHES)
    s_bias_on = group(pdev, "xbias.")
    d_on = t_reset * FREF
    s_cp = gated(s_cp_on, fp, d_on, FREF, 0.5 / t_reset)[:len(f)]
    s_bias_i = gated(s_bias_on, fp, d_on, FREF, 0.5 / t_reset)[:len(f)]
    left = sum(pdev[f"xcp.{nm}"][0] for nm in CP_SERVO + CP_DUMMY_SWITCHES)
    return s_cp, s_bias_i, d_on, s_cp_on, s_bias_on, left


# ---- the runs ----
def measure(b, params, code, jobs, cost):
    """The noise runs at the N = 20 lock point of `code`; the parameter file's noise section."""
    t_all = time.time()
    target = N_NOISE * FREF
    w = params["osc"]["window"]
    vctrl = lock_vctrl(w["vctrl_v"], w["f_hz"][str(code)], target)
    netlist_text = b.netlist.read_text(errors="replace")
    devices = stage_devices(netlist_text)
    f = grid()
    b.note(f"noise: N = {N_NOISE} lock point: code {code}, vctrl {vctrl:.4f} V (window table), {len(f)} frequencies")

    ring_net = ring_supply_net((ROOT / "spice" / "ring.sp").read_text())
    on_vreg = ring_net == "vreg"

    def op_values(run, names):
        log = (b.dir / f"{run}.log").read_text(errors="replace")
        out = {n: echoed(log, n, run) for n in names}
        if not 1e-7 < out["i_vco_a"] < 1e-3:
            raise BenchError(f"{run}: i_vco {out['i_vco_a'] * 1e6:.3f} uA")
        return out

    # vreg's level with a guess of the ring's load: the supply run's level, and the pump run's vco_vi supply
    vb, vc = vreg_deck(netlist_text, vctrl, (LOAD_GUESS, 0.0, 0.0), ac=False)
    cost["noise_vreg_dc"] = run_op_retry(b, "noise_vreg_dc", "bias and vreg, op with a guess of the ring's load",
                                         vb, vc, 0)
    op_dc = op_values("noise_vreg_dc", ["vreg_v", "vref_v", "i_vco_a"])

    def supply_job():
        """The ring's supply step at vreg_dc's level, then vreg with the ring's measured load (the step again from
        the loaded level if it lies more than VREG_SHIFT away)."""
        op = dict(op_dc)
        v_run = op["vreg_v"] if on_vreg else b.vdd
        for attempt in range(2):
            if on_vreg:
                levels, vdd_levels, windows, stop = direct_plan(v_run, b.vdd)
            else:
                (levels, windows, stop), vdd_levels = supply_plan(v_run), None
            body, _, _ = ring_deck(b, code, vctrl, op, netlist_text, levels=levels, vdd_levels=vdd_levels)
            vec = [f"v(r{k})" for k in range(8)] + ["i(vmsup)"]
            cost["noise_supply"] = cost.get("noise_supply", 0.0) + run_op_retry(
                b, "noise_supply", f"ring on its supply stepped -5, +5, -5 mV about {v_run:.4f} V, then vdd +10 mV",
                body, b.control(stop, tmax_isf(b.vdd), vec, "supply.dat"), stop)
            d = b.data("supply.dat")
            waves = [d[f"v(r{k})"] for k in range(8)]
            sup = supply_step(d["time"], waves, d["i(vmsup)"], levels[0][:3], windows[:3])
            sup["kd"] = 0.0
            if vdd_levels is not None:
                dire = supply_step(d["time"], waves, d["i(vmsup)"], vdd_levels[0][2:], windows[2:],
                                   swing=levels[0][2], direct=True)
                sup["kd"], sup["f_direct"] = dire["ks"], dire["f"]
            if not on_vreg:
                b.note("noise: the ring is on vdd (no vreg port): vreg's load and H with the ring as it is")
            vb, vc = vreg_deck(netlist_text, vctrl, (sup["i_mid"], sup["g"], sup["v_mid"]))
            cost["noise_vreg"] = cost.get("noise_vreg", 0.0) + run_op_retry(
                b, "noise_vreg", "bias and vreg with the ring's load: op, ac, noise", vb, vc, 0)
            op = op_values("noise_vreg", ["vreg_v", "vref_v", "i_vco_a"])
            if not on_vreg or abs(op["vreg_v"] - v_run) <= VREG_SHIFT:
                break
            b.note(f"noise supply: vreg's loaded level {op['vreg_v']:.4f} V lies {1e3 * (op['vreg_v'] - v_run):+.2f} "
                   f"mV from the supply run's: the supply run again there")
            v_run = op["vreg_v"]
        else:
            raise BenchError(f"noise_vreg: vreg's loaded level {op['vreg_v']:.4f} V still {VREG_SHIFT * 1e3:g} mV "
                             f"or more from the supply run's {v_run:.4f} V")
        b.note(f"noise supply: at {v_run:.4f} V +-{SUPPLY_STEP * 1e3:g} mV the ring runs at "
               + " / ".join(f"{x / 1e9:.5f}" for x in sup["f"]) + " GHz and draws "
               + " / ".join(f"{x * 1e6:.2f}" for x in sup["i"]) + f" uA: K_s {sup['ks'] / 1e9:.4f} GHz/V "
               f"(df/f {sup['ks'] / sup['f_mid']:.4f} /V at {sup['f_mid'] / 1e9:.5f} GHz), load {sup['i_mid'] * 1e6:.2f} uA, "
               f"slope {sup['g'] * 1e6:.2f} uA/V; vreg with it {op['vreg_v']:.5f} V, vref {op['vref_v']:.5f} V")
        if "f_direct" in sup:
            b.note("noise supply: vdd +10 mV with vreg held: " + " / ".join(f"{x / 1e9:.5f}" for x in sup["f_direct"])
                   + f" GHz: K_d {sup['kd'] / 1e9:+.4f} GHz/V ({sup['kd'] / sup['f_mid']:+.4f} /V), the direct path")
        return sup, op, b.data("vreg_ac.dat"), b.data("vreg_noise.dat")

    def isf_job():
        sup, op, da, dn = supply_job()
        v_ring = op["vreg_v"] if on_vreg else b.vdd
        vb, vc = vco_deck(b, vctrl, netlist_text, v_ring if on_vreg else None)
        cost["noise_vco"] = run_op_retry(b, "noise_vco", "bias and vco_vi .noise", vb, vc, 0)
        i_vco = echoed((b.dir / "noise_vco.log").read_text(errors="replace"), "i_vco_a", "noise_vco")
        if not 1e-7 < i_vco < 1e-3:
            raise BenchError(f"noise_vco: i_vco {i_vco * 1e6:.3f} uA")
        ring_op = {"i_vco_a": i_vco, "vref_v": op["vref_v"], "vreg_v": v_ring}
        body, _, _ = ring_deck(b, code, vctrl, ring_op, netlist_text, pd=1)
        body += f"\niac 0 {KICK_NODE} dc 0 ac 1"
        cost["noise_cnode"] = run_op_retry(b, "noise_cnode", "C(r0), the ring stopped", body, cnode_control(), 0)
        c_node = echoed((b.dir / "noise_cnode.log").read_text(errors="replace"), "c_node_f", "noise_cnode")
        if not 1e-15 < c_node < 1e-12:
            raise BenchError(f"noise_cnode: C(r0) {c_node * 1e15:.3f} fF")
        # the lead: the period and phase that the kicks are set by (the kicked run repeats it exactly)
        body, _, _ = ring_deck(b, code, vctrl, ring_op, netlist_text)
        stop = T_LEAD + T_PHASE
        cost["noise_lead"] = run_op_retry(b, "noise_lead", "ring at the lock point, no kicks", body,
                                          b.control(stop, tmax_isf(b.vdd), RING_VECTORS, "lead.dat"), stop)
        period, t_rise = lead_timing(ring_edges(b.data("lead.dat"), v_ring), T_LEAD, stop)
        times, charges = kick_plan(t_rise, period)
        body, ring_lines, stage_ports = ring_deck(b, code, vctrl, ring_op, netlist_text, (times, charges))
        stop = float(times[-1] + 2.2 * period)
        cost["noise_isf"] = run_op_retry(b, "noise_isf", "ring kicked at r0 (ISF)", body,
                                         b.control(stop, tmax_isf(b.vdd), RING_VECTORS, "isf.dat"), stop)
        b.note(f"noise lead: i_vco {i_vco * 1e6:.3f} uA (noise_vco's op), ring supply {v_ring:.5f} V, period "
               f"{period * 1e12:.3f} ps, r0 rise at {t_rise * 1e9:.4f} ns; {len(times)} kicks {times[0] * 1e9:.3f} .. "
               f"{times[-1] * 1e9:.3f} ns")
        return ((b.data("isf.dat"), times, charges, ring_lines, stage_ports, period, c_node), b.data("vco_noise.dat"),
                (sup, op, da, dn, v_ring))

    def pump_job():
        pb, pc, _ = pump_deck(b, vctrl, netlist_text, op_dc["vreg_v"] if on_vreg else None)
        cost["noise_pump"] = run_op_retry(b, "noise_pump", "pump .noise, up and dn on", pb, pc, 0)
        return b.data("pump_noise.dat")

    res = run_pool([("isf", isf_job), ("pump", pump_job)], jobs)
    (d, kicks, charges, ring_lines, stage_ports, t_lead, c_node), dv, (sup, vop, da, dn, v_ring) = res["isf"]
    dp = res["pump"]

    # ISF
    edges = ring_edges(d, v_ring)
    isf = isf_from_kicks(edges, kicks, charges, T_LEAD, t_lead)
    period = isf["period"]
    theta, h, lin, step = combine(isf["theta"], isf["h"], charges)
    q_max = c_node * v_ring
    g_rms, g_dc = isf_stats(theta, h * q_max)
    b.note(f"noise isf: f0 {1 / period / 1e9:.5f} GHz (the period moved {isf['drift'] * 1e12:+.3f} ps over the run), "
           f"residual {isf['residual'] * 1e12:.4f} ps rms, settled edges a "
           f"window {int(isf['count'].min())}..{int(isf['count'].max())}; C(r0) {c_node * 1e15:.2f} fF, q_max "
           f"{q_max * 1e15:.2f} fC; Gamma rms {g_rms:.4f}, dc {g_dc:.4f}; kicks +-{KICK_Q * 1e15:g} fC, and "
           f"+-{2 * KICK_Q * 1e15:g} fC at every {LIN_EVERY}th phase: they differ by {lin * 100:.1f}% of the peak; "
           f"the step common to both signs {np.min(step) * period / (2 * np.pi) * 1e12:+.4f} .. "
           f"{np.max(step) * period / (2 * np.pi) * 1e12:+.4f} ps (cancelled)")
    th_all, h_all = isf["theta"], isf["h"]
    for k in range(0, len(h_all), 2):
        b.note(f"  theta {th_all[k]:.4f}: Gamma {h_all[k] * q_max:+.4f} ({charges[k] * 1e15:+.2f} fC), "
               f"{h_all[k + 1] * q_max:+.4f} ({charges[k + 1] * 1e15:+.2f} fC): "
               f"{0.5 * (h_all[k] + h_all[k + 1]) * q_max:+.4f}")

    # bias points: the last whole cycle before the first kick
    r0 = edges[0]
    before = r0[r0 < kicks[0] - period - GUARD]
    if len(before) == 0:
        raise BenchError("isf run: no r0 rise a period before the first kick")
    conns, sense = stage_of(ring_lines, stage_ports, KICK_NODE)
    names = [conns[p] for p in stage_ports if p not in STAGE_RAILS]
    points = bias_points(d, float(before[-1]), period, theta, names)
    rail = [conns[p] for p in stage_ports if p in ("vdd", "vreg")]
    sb, sc = stage_deck(b, stage_ports, conns, sense, points, devices, v_ring if rail == ["vreg"] else None)
    title = f"{len(points)} stages held at the cycle's bias points"
    cost["noise_stage"] = b.run("noise_stage", b.deck(title, sb, sc), 0)
    dev, _ = device_spectra(b.data("stage_noise.dat"), f, "noise_stage")
    dnames, white, flick = stage_spectra(dev, len(points), devices)
    signs = [1.0 if devices[n] == "p" else -1.0 for n in dnames]
    s_w, s_f, dev_w, dev_f = ring_phase_noise(f, theta, h, white, flick, signs)
    for k, n in enumerate(dnames):
        b.note(f"  ring device {n}: white {dev_w[k]:.4g} rad^2/s, flicker at 10 kHz "
               f"{dev_f[k][0] / (2 * np.pi * f[0]) ** 2:.4g} rad^2/Hz")

    # bias and vco_vi referred to vctrl
    s_vco, s_bias_v, gain2, loads, vtot = vco_referred(dv, f)
    b.note(f"noise vco: gain vctrl -> vtn - vtp {math.sqrt(gain2[0]):.4f}; referred to vctrl at 10 kHz / 1 MHz / "
           f"100 MHz: vco_vi {' / '.join(f'{math.sqrt(s_vco[i]) * 1e9:.2f}' for i in (0, 20, 40))} nV/rtHz, bias "
           f"{' / '.join(f'{math.sqrt(s_bias_v[i]) * 1e9:.2f}' for i in (0, 20, 40))} nV/rtHz; bench loads "
           f"{np.max(loads / vtot) * 100:.2f}% (left out)")

    # pump, on together, gated by the reset pulse
    t_reset = params["pfd"]["t_reset_s"]
    s_cp, s_bias_i, d_on, s_cp_on, s_bias_on, left = pump_averaged(dp, f, t_reset)
    net = echoed((b.dir / "noise_pump.log").read_text(errors="replace"), "pump_on_net_a", "noise_pump")
    b.note(f"noise pump: on fraction {d_on:.5f} (t_reset {t_reset * 1e12:.2f} ps); on-state net current "
           f"{net * 1e6:.2f} uA; on-state density at 10 kHz / 100 MHz: pump {math.sqrt(s_cp_on[0]) * 1e12:.3f} / "
           f"{math.sqrt(s_cp_on[40]) * 1e12:.3f} pA/rtHz, bias {math.sqrt(s_bias_on[0]) * 1e12:.3f} / "
           f"{math.sqrt(s_bias_on[40]) * 1e12:.3f} pA/rtHz; servo and dummy switches left out "
           f"({math.sqrt(left[40]) * 1e12:.3f} pA/rtHz at 100 MHz)")
    # the supply line and vreg's own noise
    hv = vreg_transfer(da, f)
    s_own, s_ref, s_rest, s_tot = vreg_noise(dn, f)
    at = [int(np.argmin(np.abs(f - x))) for x in (1e6, 1e7, 3e7, 1e8)]
    b.note(f"noise vreg: vreg / vdd at 1 / 10 / 30 / 100 MHz "
           + " / ".join(f"{20 * math.log10(abs(hv[i])):.2f}" for i in at) + " dB (ac, the ring's load); output noise at "
           f"10 kHz / 100 kHz / 1 MHz / 10 MHz / 100 MHz: vreg's devices "
           + " / ".join(f"{math.sqrt(s_own[i]) * 1e9:.2f}" for i in (0, 10, 20, 30, 40)) + " nV/rtHz, bias's (vref) "
           + " / ".join(f"{math.sqrt(s_ref[i]) * 1e9:.2f}" for i in (0, 10, 20, 30, 40)) + " nV/rtHz; the rest "
           f"(vco_vi on a copy of vreg, bench loads) {np.max(s_rest / s_tot) * 100:.2f}% (left out)")
    b.note(f"noise runs: {time.time() - t_all:.0f} s")

    return {
        "note": "estimate from simulated ISF and .noise device noise",
        "n": N_NOISE, "code": int(code), "vctrl_v": vctrl, "f0_hz": 1 / period,
        "f_hz": [float(x) for x in f],
        "ring": {"sphi_rad2_hz": [float(x) for x in s_w + s_f],
                 "white_rad2_hz": [float(x) for x in s_w], "flicker_rad2_hz": [float(x) for x in s_f],
                 "gamma_rms": g_rms, "gamma_dc": g_dc, "q_max_c": q_max, "c_node_f": c_node,
                 "kick_q_c": KICK_Q, "linearity": lin, "residual_s": isf["residual"],
                 "theta": [float(x) for x in theta], "gamma": [float(x) for x in h * q_max]},
        "vctrl_v2_hz": {"vcovi": [float(x) for x in s_vco], "bias": [float(x) for x in s_bias_v]},
        "pump_a2_hz": {"cp": [float(x) for x in s_cp], "bias": [float(x) for x in s_bias_i]},
        "pump_on_fraction": d_on,
        "supply": {"ks_hz_v": sup["ks"], "kd_hz_v": sup["kd"], "f_supply_run_hz": sup["f_mid"], "v_supply_run_v": sup["v_mid"],
                   "i_load_a": sup["i_mid"], "g_load_s": sup["g"], "vreg_v": vop["vreg_v"], "vref_v": vop["vref_v"],
                   "ring_supply_v": v_ring, "on_vreg": bool(on_vreg), "vdd_rms_v": VDD_RMS,
                   "h_re": [float(x) for x in hv.real], "h_im": [float(x) for x in hv.imag]},
        "vreg_v2_hz": {"vreg": [float(x) for x in s_own], "vref": [float(x) for x in s_ref]},
    }


def budget(b, params, path, code, jobs, cost):
    """Bench model's jitter rows: the noise runs, params.json's noise section, `sbmodel params.json jitter`."""
    params["noise"] = measure(b, params, code, jobs, cost)
    path.write_text(json.dumps(params, indent=1) + "\n")
    b.note(f"params with the noise section: {path}")
    if not SBMODEL.is_file():
        raise BenchError(f"{SBMODEL} is missing: make model")
    done = subprocess.run([str(SBMODEL), str(path), "jitter", "--csv", str(b.dir / "jitter.csv"),
                           "--log", str(b.dir / "sbmodel_jitter.log")], cwd=b.dir, capture_output=True, text=True,
                          timeout=10 * 60)
    (b.dir / "sbmodel_jitter.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"sbmodel jitter failed (exit {done.returncode}); see {b.dir / 'sbmodel_jitter.out'}")
    figs = parse_figures(done.stdout, ROWS)
    b.note("jitter_ps: estimate from simulated ISF and .noise device noise, not a noiseless run's jitter "
           "(budget by source in sbmodel_jitter.log)")
    for name in ROWS:
        b.figure(name, figs[name], "noise runs, sbmodel jitter: an estimate")
    for name in sorted(k for k in cost if k.startswith("noise_")):
        b.note(f"cost: run {name} {cost[name]:.1f} s")
