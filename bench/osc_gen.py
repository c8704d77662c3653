#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc_gen: schedules and decks of benches osc and osc_supply
# ----------------------------------------------------------------------------
"""Writes bench/osc.sp and bench/osc_supply.sp, one transient each, steps by PWL sources.

    python3 bench/osc_gen.py > bench/osc.sp
    python3 bench/osc_gen.py supply > bench/osc_supply.sp
    python3 bench/osc_gen.py carry [0.2] > build/osc_carry.sp   design deck, not a bench: f after code steps,
        vctrl at vcal (or 0.20); run by tools/hand ss build/osc_carry.sp wirex=2, read by osc_post.py carry
    python3 bench/osc_gen.py vstep > build/osc_vstep.sp         the same after vctrl steps at code 2 (vcal, 0.20,
        vcal, vdd - 0.20, vcal), read by osc_post.py vstep
bench/osc_post.py reads the schedules from here (stop times, supply levels).

Levels: code 0 and 63 at vcal; codes 1..62 at the window's ends and vcal, and codes 1, 9, .., 57 also at
the quarter points: vctrl = 0.20 + i (vdd - 0.40) / 4, i = 0, 2, 4 (i = 1, 3 on the check codes). The codes are
swept at each vctrl, four vctrl steps in all: vcal with codes 0 up to 63, vdd - 0.20 with 62 down to 1, the
check codes up at i = 3 and down at i = 1, then 0.20 with 1 up to 62. Each code step settles by the highest bit
it switches (CARRY_SETTLE); with 50 ps after every step the levels just after a carry read up to 1.8% low at ss
(doc/failures.md, CI budget).
"""

CODE_SETTLE = 0.05      # ns after a code step that switches bit 0 alone: the bank's switch and vtp, vtn
CARRY_SETTLE = (CODE_SETTLE, 0.1, 0.2, 0.3, 0.5, 0.5)   # ns after a code step by the highest bit it switches
                        # (0..5): after 31 -> 32, 47 -> 48, 15 -> 16, 7 -> 8, 4 -> 3 and back, f over 1.1 periods
                        # read from these times is within 0.05% of its value 2 to 3 ns after the step; read
                        # 50 ps after, up to 3.2% off (a probe at ss with doubled wires, vctrl at vcal and
                        # 0.20, codes held 3 ns each, by hand, 2026-12-21 06:53-07:00)
V_SETTLE = 0.75         # ns after a vctrl step (four in the run): f read 250 ps after a step of vctrl from vcal to
                        # 0.20 was 0.29% high, to vdd - 0.20 0.14% low, from 0.75 ns within 0.02% (vstep probe at ss
                        # with doubled wires, code 2, 2026-12-21 07:39): vco_vi's amplifiers settle slowest hot
START = 3.0             # ns more for the first level: bias and ring start from the operating point
EDGE = 0.01             # ns, every PWL edge
MAX_STEP = 3            # ps, the transient's largest step (benches osc and osc_supply) ...
FAST_STEP = (0.72, 2)   # ... and at a supply above 0.72 V (ff), where 3 ps stopped bench osc (doc/failures.md)
# windows of bench osc: 1.1 periods of the slowest case at ss with doubled wires, times osc_sp, chosen by the
# corner's supply (as bench duty chooses its code): tt's bands run at least 1.38 times ss's (same code and
# vctrl), doubled wires at least 0.86 times single ones, and ff's bands faster than tt's (bench osc, CI run
# of 2026-12-20); with 0.7 and 0.55 the shortest window was 1.31 and 1.71 of its corner's period at tt and ff
# (bench osc, signoff sim, 2026-12-20 19:09-19:24). What osc_post reads is the window less about 13 ps that
# the steps' edges take: 1.12 periods at the least at ss with doubled wires (band 62 at 0.20); 0.61 at tt gives
# 1.12 (62 at 0.20), 0.40 at ff 1.22 (1 at 0.20; with 0.365, 1.02 there, and a level had too few edges), bench osc
# at tt and ff, signoff sim, 2026-12-21 08:04-08:19
# On vreg (2026-12-21) the ring ran at up to 0.474 of period() at ff (vreg 0.564 V, doubled wires, code 1 at 0.20;
# 0.40 read too few edges) and 0.604 at tt (vreg 0.572 V, doubled wires, code 1 at 0.20; 0.61 read too few edges):
# 0.55 and 0.72 read 1.12 periods or more there
SPEEDS = ((0.72, 0.55), (0.68, 0.72))   # (vdd above, osc_sp); 1 below both


def speed(vdd):
    """osc_sp of bench osc at supply vdd, as the deck's .param osc_sp chooses it."""
    for above, sp in SPEEDS:
        if vdd > above:
            return sp
    return 1.0


def speed_param():
    """The deck's .param osc_sp: speed() as a numparam expression."""
    expr = '1.0'
    for above, sp in reversed(SPEEDS):
        expr = f'(vdd > {above} ? {sp} : {expr})'
    return f'.param osc_sp={{{expr[1:-1]}}}'


def period(code):
    """Longest period at a code, ns: ss, doubled wires, vctrl = 0.20 (bench osc at ss, wirex = 2)."""
    return 1.0 / (4.0 / (1 + 2.2 * code / 63))


CHECK = tuple(range(1, 58, 8))   # check codes, also measured at the quarter points i = 1, 3


def order():
    """[(code, level i)] in the order run: the codes swept at each vctrl, four vctrl steps in all."""
    return ([(c, 2) for c in range(64)] + [(c, 4) for c in range(62, 0, -1)]
            + [(c, 3) for c in CHECK] + [(c, 1) for c in CHECK[::-1]] + [(c, 0) for c in range(1, 63)])


def schedule(sp=1.0):
    """[(code, level i, ns)]: each level's settling and its window of 1.1 sp periods."""
    seq = order()
    levels = [(seq[0][0], seq[0][1], START + CODE_SETTLE + 1.1 * sp * period(seq[0][0]))]
    for prev, (c, i) in zip(seq, seq[1:]):
        levels.append((c, i, settle(prev, (c, i)) + 1.1 * sp * period(c)))
    return levels


def settle(prev, cur):
    """ns of settling before level cur = (code, i) after level prev: a code step by the highest bit it switches, a
    vctrl step the amplifiers' time, both the longer of the two."""
    (pc, pi), (c, i) = prev, cur
    t = CARRY_SETTLE[(pc ^ c).bit_length() - 1] if c != pc else 0.0
    return max(t, V_SETTLE if i != pi else 0.0)


def vexpr(i):
    return ['{0.2}', '{0.2+(vdd-0.4)/4}', '{vdd/2}', '{vdd-0.2-(vdd-0.4)/4}', '{vdd-0.2}'][i]


def bsrc(name, node, points, ref='0'):
    """A B-source line: the value alone when it never changes, else pwl(time, ...) held flat to 1 us
    (pwl extrapolates its last segment)."""
    if len(points) == 1:
        return f'{name} {node} {ref} V = {points[0][1]}'
    return f'{name} {node} {ref} V = pwl(time, {pwl(points + [(1000.0, points[-1][1])])})'


def pwl(points):
    """Arguments of a B-source's pwl(time, ...): no breakpoints (a V-source's PWL corners stall this kit).
    A time is ns, or a pair (a, b): a + b osc_sp ns."""
    out, line = [], ''
    for t, v in points:
        if isinstance(t, tuple):
            item = f'{{({t[0]:.4f}+{t[1]:.4f}*osc_sp)*1e-9}}, {v}, ' if t[1] else f'{t[0]:.4f}e-9, {v}, '
        else:
            item = f'{t:.3f}e-9, {v}, '
        if len(line) + len(item) > 110:
            out.append(line.rstrip())
            line = ''
        line += item
    out.append(line.rstrip().rstrip(','))
    return '\n+ '.join(out)


def step_lines():
    """.control lines that set $tm, the largest step, by the supply of source Vdd."""
    return (f'* steps of {MAX_STEP} ps at most: 67 a period at 5 GHz; {FAST_STEP[1]} ps above {FAST_STEP[0]} V of supply (ff,\n'
            f'* where 3 ps stopped the run: doc/failures.md, CI budget). 4 ps aborts on this kit (Oscillator)\n'
            f'let vsup = @vdd[dc]\nlet tmax = {MAX_STEP}e-12\nif vsup > {FAST_STEP[0]}\n  let tmax = {FAST_STEP[1]}e-12\nend\n'
            'set tm = "$&tmax"')


def sources(levels):
    """(bits, vc, stop): PWL points of the six code bits and of vctrl (time in ns, value text), and the stop time."""
    bits = [[(0.0, '{vdd}' if (levels[0][0] >> b) & 1 else '0')] for b in range(6)]
    vc = [(0.0, vexpr(levels[0][1]))]
    prev = levels[0]
    t = levels[0][2]
    for lev in levels[1:]:
        c, i, dur = lev
        if c != prev[0]:
            for b in range(6):
                old, new = (prev[0] >> b) & 1, (c >> b) & 1
                if old != new:
                    bits[b].append((t, '{vdd}' if old else '0'))
                    bits[b].append((t + EDGE, '{vdd}' if new else '0'))
        if i != prev[1]:
            vc.append((t, vexpr(prev[1])))
            vc.append((t + EDGE, vexpr(i)))
        t += dur
        prev = lev
    return bits, vc, t


def scaled(a, b):
    """Point lists a (osc_sp = 0) and b (osc_sp = 1) of the same sources as times a + (b - a) osc_sp."""
    return [((t0, t1 - t0), v) for (t0, v), (t1, _) in zip(a, b)]


def main():
    bits0, vc0, a = sources(schedule(0.0))
    bits1, vc1, b = sources(schedule(1.0))
    print(HEAD.replace('SPEED_PARAM', speed_param()))
    for k in range(6):
        print(bsrc(f'Bb{k}', f'b{k}', scaled(bits0[k], bits1[k])))
    print(bsrc('Bc', 'vctrl', scaled(vc0, vc1)))
    print(TAIL.replace('T_A', f'{a:.4f}').replace('T_B', f'{b - a:.4f}').replace('STEP_LINES', step_lines()))


HEAD = '''saved-band osc: 64 bands over the control window, bias + vco_vi + ring in one transient
* ----------------------------------------------------------------------------
* osc: band table of the oscillator, written by bench/osc_gen.py
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py > bench/osc.sp (edit the generator, not this file)
* levels: codes 0 and 63 at vcal; codes 1..62 at 0.20, vcal, vdd - 0.20; codes 1, 9, .., 57 also at
* 0.20 + w/4 and vdd - 0.20 - w/4 (w = vdd - 0.40, the control window), the codes swept at each vctrl (vcal,
* vdd - 0.20, vdd - 0.20 - w/4, 0.20 + w/4, 0.20); each level lasts its settling
* (50 to 500 ps after a code step by the highest bit it switches, 750 ps after a vctrl step) plus 1.1 osc_sp
* periods of its slowest case (ss, doubled wires, vctrl = 0.20)
* bias: spice/bias.sp drives i_vco (R3-7); its i_cp and i_amp sink into vdd/2
* loads: four lanes' 2 fF inputs on each ckK; 1 fF divider or counter input on each tap
* output: osc_wave.txt in the run folder; bench/osc_post.py prints the figures
.param mm=0
* windows: 1.1 osc_sp periods of the slowest case at ss with doubled wires (osc_sp by the corner's supply)
SPEED_PARAM
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/vreg.sp

Vdd vdd 0 {vdd}
Vsp sp 0 {osc_sp}
Vpd pd 0 0
Xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
Xvreg pd vref vdd vreg 0 vreg
Vicp i_cp 0 {vdd/2}
Viamp i_amp 0 {vdd/2}
Ccal vcal 0 {1p*cscale}
Xvi pd vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
Cw_vctrl vctrl 0 {0.15f*wirex*cscale}
Xr vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
Cl0 ck0 0 {4*2f*cscale}
Cl1 ck1 0 {4*2f*cscale}
Cl2 ck2 0 {4*2f*cscale}
Cl3 ck3 0 {4*2f*cscale}
Cl4 ck4 0 {4*2f*cscale}
Cl5 ck5 0 {4*2f*cscale}
Cl6 ck6 0 {4*2f*cscale}
Cl7 ck7 0 {4*2f*cscale}
Ct0 tap0 0 {1f*cscale}
Ct2 tap2 0 {1f*cscale}
Ct4 tap4 0 {1f*cscale}
Ct6 tap6 0 {1f*cscale}

* band code and control voltage'''

TAIL = '''
.control
set num_threads=1
let osc_sp = @vsp[dc]
let t_stop = (T_A + T_B*osc_sp)*1e-9
set ts = "$&t_stop"
STEP_LINES
tran 1p $ts 0 $tm
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(Vdd)
let t_end = time[length(time)-1]*1e9
let t_stop_ns = t_stop*1e9
echo "osc_sp = $&osc_sp"
echo "osc_t_end_ns = $&t_end"
echo "osc_t_stop_ns = $&t_stop_ns"
.endc
.end'''


SUP_CODES = (9, 23, 41)  # 4.5 GHz at vcal at ss, tt and ff on vreg (bench osc at ss and ff, signoff sim, 2026-12-21)
SUP_SET_V = 0.30         # ns after a vctrl step of 10 mV: the ring's current moves about 15 uA, and vreg's droop
                         # from it over the read (under 0.05 mV) lowers s_vctrl, so the ratio reads high
SUP_SET_REG = 15.0       # ns after a vdd step of 10 mV and after each move to a new point: vreg settles (its
                         # step of 10 mV of vdd at tt, 1 mA of load, by hand: 93% in 10 ns, within 0.1% by 30 ns);
                         # supply_vreg_drift_uv shows what is left over each level read
SUP_MEAS = 1.2           # ns measured a level
SUP_EDGE = 0.1           # ns, vdd and vctrl steps
SUP_START = 20.0         # ns: bias, vreg and ring from the operating point, vreg settled under the ring's load
SUP_PD = 3.0             # ns in power-down


def supply_schedule():
    """(levels, vdd points, vctrl points, bit points, pd time, stop time), times in ns.

    levels: (code, point j, kind, t0, t1); point j: vctrl = vcal - 70 mV, vcal, vcal + 70 mV; kind: base (vdd),
    vdd (vdd + 10 mV), vctrl (vdd + 10 mV and vctrl + 10 mV). base and vdd are read after vreg has settled
    (SUP_SET_REG after each move to a point and after the vdd step); vctrl SUP_SET_V after its step."""
    E = SUP_EDGE
    t = SUP_START
    vd = [(0.0, '{vdd}')]
    vc = [(0.0, '{vdd/2-0.07}')]
    bits = [[(0.0, '{vdd}' if (SUP_CODES[0] >> b) & 1 else '0')] for b in range(6)]
    lv = []
    prev = SUP_CODES[0]
    first = True
    for c in SUP_CODES:
        if c != prev:
            for b in range(6):
                o, n = (prev >> b) & 1, (c >> b) & 1
                if o != n:
                    bits[b] += [(t, '{vdd}' if o else '0'), (t + 0.01, '{vdd}' if n else '0')]
            prev = c
        for j, dv in enumerate(('-0.07', '', '+0.07')):
            v = '{vdd/2' + dv + '}'
            if not first:
                vd += [(t, '{vdd+0.01}'), (t + E, '{vdd}')]
                vc += [(t, vc[-1][1]), (t + E, v)]
                t += E + SUP_SET_REG
            first = False
            lv.append((c, j, 'base', t, t + SUP_MEAS))
            t += SUP_MEAS
            vd += [(t, '{vdd}'), (t + E, '{vdd+0.01}')]
            t += E + SUP_SET_REG
            lv.append((c, j, 'vdd', t, t + SUP_MEAS))
            t += SUP_MEAS
            vc += [(t, v), (t + E, '{vdd/2' + dv + '+0.01}')]
            t += E + SUP_SET_V
            lv.append((c, j, 'vctrl', t, t + SUP_MEAS))
            t += SUP_MEAS
    vd += [(t, '{vdd+0.01}'), (t + E, '{vdd}')]
    pd = t + E + SUP_SET_V
    return lv, vd, vc, bits, pd, pd + SUP_PD


def supply_main():
    lv, vd, vc, bits, pd, stop = supply_schedule()
    print(SUP_HEAD.replace('CODES', ', '.join(map(str, SUP_CODES))))
    step = [(t, '0.01' if v == '{vdd+0.01}' else '0') for t, v in vd]
    print('Vdd vsup 0 {vdd}')
    print(bsrc('Bdd', 'vdd', step, 'vsup'))
    print(bsrc('Bpd', 'pd', [(0.0, '0'), (pd, '0'), (pd + SUP_EDGE, '{vdd}')]))
    print(SUP_BODY)
    for b in range(6):
        print(bsrc(f'Bb{b}', f'b{b}', bits[b]))
    print(bsrc('Bc', 'vctrl', vc))
    print(SUP_TAIL.replace('T_STOP', f'{stop:.3f}n').replace('STEP_LINES', step_lines()))


SUP_HEAD = '''saved-band osc_supply: supply and control sensitivity over the span of lock points, and power-down
* ----------------------------------------------------------------------------
* osc_supply: df/f for 10 mV of vdd and of vctrl; pd
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py supply > bench/osc_supply.sp (edit the generator, not this file)
* bands CODES (where the targets fall at ff, tt and ss), each at vctrl = vcal - 70 mV, vcal, vcal + 70 mV
* (the span of lock points about vcal); at each point three levels: vdd; vdd + 10 mV; vdd + 10 mV with
* vctrl + 10 mV (R3-5). vdd reaches the ring through vreg (R4-1): vdd and vdd + 10 mV are read with vreg
* settled, 15 ns after each move to a point and after the vdd step. Then pd = 1 for 3 ns: the ring stops
* (vco_stage's keepers hold every node at vreg) and vreg is pulled to vss; bench/osc_post.py counts the lanes'
* edges over the last 2 ns and reads the supply current of bias, vreg, vco_vi and ring over the last 1 ns,
* and over the ns before it to show it has settled.'''

SUP_BODY = '''.param mm=0
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/vreg.sp

Xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
Xvreg pd vref vdd vreg 0 vreg
Vicp i_cp 0 {vdd/2}
Viamp i_amp 0 {vdd/2}
Ccal vcal 0 {1p*cscale}
Xvi pd vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
Cw_vctrl vctrl 0 {0.15f*wirex*cscale}
Xr vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
Cl0 ck0 0 {4*2f*cscale}
Cl1 ck1 0 {4*2f*cscale}
Cl2 ck2 0 {4*2f*cscale}
Cl3 ck3 0 {4*2f*cscale}
Cl4 ck4 0 {4*2f*cscale}
Cl5 ck5 0 {4*2f*cscale}
Cl6 ck6 0 {4*2f*cscale}
Cl7 ck7 0 {4*2f*cscale}
Ct0 tap0 0 {1f*cscale}
Ct2 tap2 0 {1f*cscale}
Ct4 tap4 0 {1f*cscale}
Ct6 tap6 0 {1f*cscale}'''

SUP_TAIL = '''
.control
set num_threads=1
STEP_LINES
tran 1p T_STOP 0 $tm
set wr_singlescale
set wr_vecnames
wrdata osc_supply_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vdd) v(pd) v(vreg) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "supply_t_end_ns = $&t_end"
.endc
.end'''


CARRY_CODES = (31, 32, 47, 48, 15, 16, 7, 8, 32, 31, 16, 15, 8, 7, 4, 3)   # each held CARRY_HOLD from t = 0
CARRY_HOLD = 3.0        # ns: the step's settling is read against f 2 to 3 ns after it


VSTEP_CODE = 2
VSTEP_LEVELS = (2, 0, 2, 4, 2)   # vctrl levels i, each held CARRY_HOLD from t = 0


def carry_main(vctrl, vstep=False):
    """The carry probe: the osc deck's circuit at a held vctrl, the codes of CARRY_CODES in turn; or (vstep) at
    code VSTEP_CODE, vctrl through VSTEP_LEVELS."""
    codes = (VSTEP_CODE,) * len(VSTEP_LEVELS) if vstep else CARRY_CODES
    pts = [[(0.0, '{vdd}' if (codes[0] >> b) & 1 else '0')] for b in range(6)]
    vc = [(0.0, vexpr(VSTEP_LEVELS[0]))]
    t = CARRY_HOLD
    for n, (a, c) in enumerate(zip(codes, codes[1:])):
        for b in range(6):
            o, n_ = (a >> b) & 1, (c >> b) & 1
            if o != n_:
                pts[b] += [(t, '{vdd}' if o else '0'), (t + EDGE, '{vdd}' if n_ else '0')]
        if vstep:
            vc += [(t, vexpr(VSTEP_LEVELS[n])), (t + EDGE, vexpr(VSTEP_LEVELS[n + 1]))]
        t += CARRY_HOLD
    body = [ln for ln in HEAD.split('\n') if ln[:1] in ('.', 'V', 'X', 'C') and 'osc_sp' not in ln]
    print('saved-band osc_carry: f after code or vctrl steps (design deck, written by bench/osc_gen.py)')
    print('\n'.join(body))
    for b in range(6):
        print(bsrc(f'Bb{b}', f'b{b}', pts[b]))
    print(bsrc('Bc', 'vctrl', vc) if vstep else f'Vc vctrl 0 {vctrl}')
    print(f'.control\nset num_threads=1\ntran 1p {t:.1f}n 0 {MAX_STEP}p\nset wr_singlescale\nset wr_vecnames\n'
          'wrdata osc_carry_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(b0)\n.endc\n.end')


if __name__ == '__main__':
    import sys
    if sys.argv[1:] == ['supply']:
        supply_main()
    elif sys.argv[1:2] == ['carry']:
        carry_main('{0.2}' if sys.argv[2:] == ['0.2'] else '{vdd/2}')
    elif sys.argv[1:] == ['vstep']:
        carry_main(None, vstep=True)
    else:
        main()
