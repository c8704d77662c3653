# ----------------------------------------------------------------------------
# circuit: sources and the ring circuit as deck text
# ----------------------------------------------------------------------------
from .params import EDGE_K, FREF, LANE_C, P, T_DIV_RELEASE, T_LEVEL, T_MEAS, T_RAMP, T_START


def poly(coef, x):
    """A polynomial (numpy's order, highest power first) as an expression in x, powers as products (ngspice's
    x^3 is |x|^3)."""
    n = len(coef) - 1
    return "+".join("*".join([f"{c:.10g}"] + [x] * (n - k)) for k, c in enumerate(coef)).replace("+-", "-")


def level(vdd, bit):
    return vdd if bit else 0


def p_sources(vdd, p=P):
    return [f"vp{i} p{i} 0 {level(vdd, (p >> i) & 1)}" for i in range(4)]


def code_sources(vdd, code, p=P):
    lines = [f"vb{i} b{i} 0 {level(vdd, (code >> i) & 1)}" for i in range(6)]
    return "\n".join(lines + p_sources(vdd, p))


def ref_source(vdd, t0):
    """The reference: rising through vdd/2 at t0 + k T. A smooth source: the corners of a pulse or pwl
    source are breakpoints, and at those the kit's models stalled ngspice (timestep too small) in runs of
    this bench (doc/failures.md, Loop)."""
    return f"bref ref 0 v = {vdd / 2:.6g}*(1+tanh({EDGE_K}*sin(2*pi*{FREF:g}*(time-{t0:.9g}))))"


def lane_loads():
    return "\n".join(f"clane{k} ck{k} 0 {LANE_C:g}" for k in range(8))


def schedule(values, t_level=T_LEVEL, t_meas=T_MEAS, t_start=T_START):
    """Levels held one after another: t_start for the first, t_level for each next. Returns each level's start
    (the middle of its step), the window in which f is measured at each, and the stop time."""
    t, windows, starts = 0.0, [], []
    for k in range(len(values)):
        starts.append(t)
        t += max(t_start, t_level) if k == 0 else t_level
        windows.append((t - t_meas, t - T_RAMP))
    return starts, windows, t


def levels(durations, windows):
    """Levels of given durations one after another, f measured over the last `window` of each (less T_RAMP).
    Returns each level's start, its measuring window and the stop time."""
    t, starts, spans = 0.0, [], []
    for d, w in zip(durations, windows):
        starts.append(t)
        t += d
        spans.append((t - w, t - T_RAMP))
    return starts, spans, t


def steps(node, values, starts, ramp=T_RAMP):
    """A source that steps through values at the given starts, each step a tanh of `ramp` (10-90%): no
    breakpoints, which stalled ngspice on this kit (see ref_source)."""
    terms = [f"{values[0]:.6g}"]
    for t, prev, v in zip(starts[1:], values[:-1], values[1:]):
        if v != prev:
            terms.append(f"{(v - prev) / 2:.6g}*(1+tanh((time-{t:.9g})/{ramp / 2.2:.4g}))")
    return f"b{node} {node} 0 v = " + "+".join(terms)


def follow(line, vdd):
    """A B source `bX node 0 v = EXPR` whose level follows the supply: (EXPR) v(vdd) / vdd."""
    head, expr = line.split(" v = ", 1)
    return f"{head} v = ({expr})*v(vdd)/{vdd:.6g}"


def supply(vdd, cold):
    """The supply: a source, or for a cold start (no operating point, every node from 0 V) a ramp through vdd/2
    at cold / 20 (20 ps 10-90%), exactly 0 V at t = 0, through a 0 V probe named vdd."""
    if not cold:
        return "vdd vdd 0 {vdd}"
    return (f"bvdds vdds 0 v = {vdd:.6g}*0.5*(1+tanh((time-{cold / 20:.6g})/{T_RAMP / 2.2:.4g}))*min(time*1e12,1)\n"
            f"vdd vdd vdds 0")


def ring_circuit(vdd, vctrl_line, code_lines, divider=False, p=P, cold=0.0):
    """bias, vco_vi and ring with the lanes' loads; the divider (released at T_DIV_RELEASE) when asked. The
    ripple is left out, and the divider unless asked: see the note at blocks.CAL_COARSE. cold > 0: a start from
    0 V (see supply), every held level following the supply, the divider released cold later."""
    ps = p_sources(vdd, p) if not cold else [
        f"bp{i} p{i} 0 v = v(vdd)*{(p >> i) & 1}" for i in range(4)]
    rst = steps("div_rst", [vdd, 0], [0, T_DIV_RELEASE + cold])
    rst = follow(rst, vdd) if cold else rst
    return f"""{supply(vdd, cold)}
vpd pd 0 0
* the pump's and its amplifier's mirror inputs, held as a diode-connected PMOS would hold them (bench loads)
rlcp vdd i_cp 30k
rlamp vdd i_amp 60k
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg pd vref vdd vreg 0 vreg
{vctrl_line}
xvi pd vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
xring vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
{lane_loads()}
{code_lines}""" + (f"""
{rst}
{chr(10).join(ps)}
xdiv tap0 p0 p1 p2 p3 div_rst fb vdd 0 divider""" if divider else "")
