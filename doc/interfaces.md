# saved-band: block interfaces

The contract between the blocks of `spice/`: ports in order, levels, senses and currents. The budgets
are those of the architecture (section "Blocks, ports and budgets"); the measured figures are in the
datasheet (section 6, "Electrical characteristics"), `doc/design_review.rst` and the README, each with the run
that made it.

## Conventions of every file in spice/

- One block a file, `spice/CELL.sp`, holding `.subckt CELL ports...` and nothing else (no `.include`, no
  models, no `.param` lines). Parents (`ring`, `divider`, `ripple`, `saved_band`) only instantiate leaves.
- FinFETs are written `Nname d g s b nmos_lvt nfin=K l=21n delvtrand={mm*agauss(0, 0.010/sqrt(K), 1)} $ reason`,
  the reason for the size in the comment after `$`. Only `nmos_lvt` and `pmos_lvt`. `l=42n` where flicker
  matters more than speed. K is the same number on the `nfin` and in the `sqrt`.
- `mm` is a global parameter that every deck defines (`.param mm=0`); the ring bench sets 1.
- Every ideal resistor is `R... a b {VALUE*rscale}`, every ideal capacitor `C... a b {VALUE*cscale}`.
- The block that drives a net carries its wire load on it: `Cw_NET NET vss {0.15f*wirex*cscale}` on each
  internal node and each output. Inputs are loaded by their driver. The lanes' 2 fF inputs (four a phase)
  are the bench's load.
- All logic levels are full swing, 0 to vdd. Supplies are the ports `vdd` and `vss`.

## Currents between bias and its users

`bias` sinks each reference current through an NMOS mirror output on its ports `i_cp`, `i_amp`, `i_vco`;
the users of `i_amp` and `i_vco` hold their port with a diode-connected PMOS from vdd and mirror from it. `cp`
holds `i_cp` at vctrl (0.2 V to vdd - 0.2 V): a reference PMOS, held there by an amplifier, carries it, so the
up sources copy it at their own drain voltage; bias's `i_cp` output is cascoded for that span. With `pd = 1` every
current is 0 and `vcal` is left to the filter's own state.

| port | nominal at tt | made as |
|---|---|---|
| `i_cp` | 10 uA | alpha x vdd / R_b, R_b ideal like R1, so that Icp x R1 does not move with R (DR5) |
| `i_amp` | 5 uA | from the beta multiplier |
| `i_vco` | 10 uA | from the beta multiplier |
| `vcal` | vdd / 2 | low-impedance source, (R_vcal + Ron) x (C1 + C2) <= 5 ns (DR3) |
| `vref` | 0.30 V | the core's current (a 16-fin copy at l = 672n) into 53 kohm and a 32-fin diode at l = 336n; vreg's reference (doc/vreg.md) |

## Ports

| cell | ports, in order | senses |
|---|---|---|
| `bias` | pd i_cp i_amp i_vco vcal vref vdd vss | pd = 1 turns all off; vref about 0.30 V, about 80 kohm (53 kohm and the diode's 1 / gm), gates only |
| `vreg` | pd vref vdd vreg vss | vreg about 0.56-0.59 V from vdd, the ring's supply; pd = 1: off, vreg pulled to vss (doc/vreg.md) |
| `pfd` | ref fb rst up upb dn dnb upl dnl vdd vss | rising edges; up: ref leads; rst = 1 holds up and dn low; upl = up sampled at ref + t_ld, dnl = dn sampled at fb + t_ld |
| `cp` | up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd vss | up sources Icp into vctrl, dn sinks it; Icp = 25 uA x (1 + 2 isel1 + isel0); en = 0 steers both sources to the dummy |
| `lpf` | vctrl vcal cal vss | R1 + C1 from vctrl to vss, C2 from vctrl to vss; cal = 1 ties vctrl and the R1-C1 node to vcal |
| `vco_vi` | pd vctrl i_vco vtp vtn pdb vreg vdd vss | f rises with vctrl; its diodes on vreg, its tuning outputs on vdd; pdb: pd inverted at vreg's level, for the ring's keepers and the phase buffers' footers |
| `vco_stage` | inp inn outp outn vtp vtn pdb vreg vss | inverting: outp falls as inp rises; on vreg; pdb = 0 (pd): both outputs held at vreg |
| `cap_bank` | node b0 b1 b2 b3 b4 b5 vss | bi = 1 connects the capacitor of weight 2^i: f falls as the code rises |
| `phase_buf` | a b ca cb pdb vreg vdd vss | a pair of opposite ring nodes (a, b) to two lanes' clocks (ca, cb), each non-inverting into four lanes' 2 fF inputs; first stages on vreg, the output stage and its latch on vdd; pdb = 0 (pd) opens the latch's footer, both outputs high |
| `tap_buf` | in out vreg vss | the divider's and counter's taps, and the dummies on the other ring nodes; on vreg, so the taps swing 0 .. vreg |
| `div23` | fin mod_in p rst fout mod_out vdd vss | TSPC 2/3 cell; chain of four gives N = 16 + p[3:0]; rst = 1 holds the cell at F = 0, M = 1 (the chain's state as fb rises), so the first period after the release is N |
| `cnt_gate` | ck0 ck2 ck4 ck6 en clr qa qab qb qf vdd vss | en sampled on all four taps; counts a-edges (ck0, ck4) into qa and qab (the ripple's clock); qb, qf: the b-edges (ck2, ck6) in parity and first edge (R3-9) |
| `tff` | clk clr q qb vdd vss | toggles on the rising edge of clk; clr = 1 clears q to 0 |

Parents:

| cell | ports, in order |
|---|---|
| `ring` | vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd vss |
| `divider` | fin p0 p1 p2 p3 rst fb vdd vss |
| `ripple` | ck0 ck2 ck4 ck6 en clr qa qb qf q0 q1 q2 q3 cnt_clk vdd vss |
| `saved_band` | ref pd cal cp_en pfd_rst div_rst cnt_en cnt_clr isel0 isel1 b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb up dn upl dnl qa qb qf q0 q1 q2 q3 cnt_clk vctrl vdd vss |

In `ring`, ckK is the phase at K x 45 degrees (K x T/8), after its `phase_buf`; tap0, tap2, tap4 and tap6 are
ck0's, ck2's, ck4's and ck6's ring nodes through `tap_buf`. `ripple`'s count in quarter cycles (the rule of
the contract: n = 2 h_a + d from c, q, qa, qb, qf) is defined in `spice/ripple.sp`.

## Loop model (`model/`)

`model/build/sbmodel`, built by `make model` (g++ -std=c++17 -O2, Verilator 5 on `rtl/*.sv` with top
`sb_ctrl`); `make model-test` runs its tests with known answers. Sources: `model/loop.hpp` (the equations),
`model/cases.hpp` (cold start, reference loss, lock points), `model/ctrl.hpp` (the Verilated logic),
`model/params.hpp` and `model/json.hpp` (the parameter file), `model/sbmodel.cpp` (the modes).

### Parameter file

One JSON object, written by bench model in its run folder. Units SI. Keys not listed are ignored.

| key | unit | meaning | used as |
|---|---|---|---|
| `corner` | text | corner name | log only |
| `vdd` | V | supply | pump currents fall to 0 at vdd (up) and 0 V (down) past their grid |
| `temp` | C | temperature (number or null) | log only |
| `fref_hz` | Hz | reference | period T = 1/fref; resolution fref/16 |
| `n_default`, `k_default` | | 16..20, 1..31 | step mode's N |
| `osc.vcal_v` | V | vcal | the cal switches' source; scale point of borrowed window shapes |
| `osc.f_vcal_hz` | Hz | 64 numbers, f(code, vcal) for codes 0..63 | code choice, scale of each code |
| `osc.window.vctrl_v` | V | rising grid of vctrl | knots of f(code, vctrl) |
| `osc.window.f_hz.CODE` | Hz | f at each grid point, for the measured codes | monotone cubic in vctrl, straight past the ends with the end slope, at least 1% of f(code, vcal) |
| `pump.isel` | | the isel the pump was measured at (0..3) | other isel: currents x (1 + isel) / (1 + measured) |
| `pump.vctrl_v` | V | rising grid | knots of the pump tables |
| `pump.i_up_a`, `pump.i_dn_a` | A | sourced and sunk current, > 0 inside the control window 0.20 .. vdd - 0.20 V | monotone cubic; held past the grid, then straight to 0 at the rail |
| `pfd.t_reset_s` | s | reset pulse: up and dn both high this long after the later edge | pfd |
| `pfd.t_ld_s` | s | samplers: upl = up at ref + t_ld, dn at fb + t_ld | upl, dnl to the logic |
| `divider.delay_s` | s | tap0 rise to fb rise | fb edges |
| `lpf.r1_ohm`, `lpf.c1_f`, `lpf.c2_f` | ohm, F | R1 + C1 from vctrl to ground, C2 from vctrl to ground | filter |
| `lpf.ron_vctrl_ohm`, `lpf.ron_c1_ohm` | ohm | the two cal switches, on | filter while cal = 1 |
| `lpf.r_vcal_ohm` | ohm | vcal's source resistance (0 allowed) | filter while cal = 1 and pd = 0 |
| `settle.bank_step_hz` | Hz | optional | read, not used (logged) |
| `noise.*` | | optional: the jitter budget's section (doc/jitter.md, "Parameter file: the noise section") | jitter mode; figures prints the jitter rows when it is present |

A code with no window table takes the nearest measured code's f(vctrl) (the lower one on a tie) scaled to
its own f at vcal. A missing key, a value that is not a finite number, a table of the wrong length, a grid
that does not rise, a current or frequency that is not positive, or text that is not JSON ends the program
with exit status 2 and a message naming the key.

### Modes

| command | prints (stdout) | exit |
|---|---|---|
| `sbmodel P.json figures [--log F]` | `name = number` rows: lock_ns, relock_ns, code_excess_mhz, cal_ns, bw_min_mhz, bw_max_mhz, pm_min_deg, span_bw_min_mhz, span_bw_max_mhz, span_pm_min_deg, gain_span_min, gain_span_max | 0; 3 when a row could not be formed (the row is left out and the log says why) |
| `sbmodel P.json jitter [--csv F] [--log F]` | jitter_ps and each source's share, vreg's own noise among them, and the supply line jitter_supply_ps apart (doc/jitter.md); the phase noise by source and the supply line in the csv | 0; 2 when the file has no noise section or it lacks noise.supply |
| `sbmodel TABLE.json calsearch --n N --k K [--phase P] [--log F]` | the Verilated sb_ctrl's search alone on a band table, f(code) at vcal whatever vctrl does (bench cal): the chosen code and the error flag (doc/cal.md) | 0 done; 1 not done |
| `sbmodel P.json step --n N --code C --vctrl V --phase-ps PS --periods P [--csv F]` | `period t_ref_ns fb_minus_ref_ps` at each reference edge; header lines start with `#`, one of them `# crossing: fc_mhz = X pm_deg = Y (...)`, the open loop's crossing and margin at code C and vctrl V (as the bw rows compute them) | 0 |
| `sbmodel P.json coldstart --n N --k K [--phase PH] [--csv F]` | code, cal_ns, cal_err, lock_ns (absent when it did not lock) | 0 locked, 1 not |
| `sbmodel P.json refloss --n N --level high\|low [--shift-ps S] [--csv F]` | locked_before, t_back_ns, searched, band_kept, relock_ns | 0 relocked, 1 not |

The log (stderr, or `--log F`) states every assumption once and one line per case. `--csv` traces (coldstart,
refloss) hold at each reference rising edge: t_ns, vctrl_v, v_c1_v, f_ghz, band, cal, lock, ref_lost and
fb_minus_ref_ps (the nearest fb edge within a period).

### Definitions of the figures

| figure | definition |
|---|---|
| lock_ns | worst over N = 16..20 and 8 oscillator start phases (0, 1/8, .. 7/8 cycle), k = 16: cold start (C1, C2 at 0 V, reset released at t = 0; APB writes N, K, then CTRL = enable + auto_recal, from the reference's second rising edge); the later of the lock flag's last rise and the moment after which every fb edge is within 20 ps of its nearest reference edge. Run 4 us; a run not settled 500 ns before its end gives its length (fails the row). |
| relock_ns | worst over N = 16..20, reference held high and held low, and four phases of its return: a cold start (phase 0); the reference's last edge is the first rising edge after 2.5 us (held high) or the falling edge after it (held low); its next edge comes 1 us + 0, T/4, T/2 or 3T/4 later than it would have. From that first returning edge, the same definition as lock_ns, over a run of 3 us after it; a loop not locked before the loss gives 3000. |
| code_excess_mhz | worst over the cold starts and over code-choice runs (N = 16..20, 32 oscillator start phases 0, 1/32, .. 31/32, k = 16, each a cold start run until the loop closes): \|f(chosen, vcal) - N fref\| - min over codes \|f(code, vcal) - N fref\|; chosen = the code in use when cal falls. On the measured table only. |
| cal_ns | worst over the cold starts: cal's fall - pd's fall - 16 T (6(k+2)+3 periods, 444 ns at k = 16, for a logic that closes the loop as the calibration ends). |
| bw_min_mhz, bw_max_mhz, pm_min_deg | for each N and each code its cold starts and code-choice runs chose: vctrl where f(code, vctrl) = N fref, Kv = df/dvctrl there, Icp = (i_up + i_dn)/2 there; L(s) = Icp Z(s) Kv / (N s) exp(-s T/2), Z(s) = (1 + s R1 C1) / (s (C1 + C2)(1 + s R1 C1 C2/(C1 + C2))); bandwidth: \|L(j 2 pi f)\| = 1; margin: 180 deg + arg L there. A lock point outside the control window [0.20, vdd - 0.20] V (architecture) is taken from 0..vdd, marked OUTSIDE in the log, and counted in the log's line "lock points of the chosen codes outside the control window". |
| span_* , gain_span_* | every band c = 1..62 with a decision point (mean of f at vcal of c and a neighbour) in 3.95..5.05 GHz, from its lower to its upper decision point +- fref/32 (7.8 MHz), 9 points a band, N taken as f/fref; points whose vctrl falls outside the control window [0.20, vdd - 0.20] V are left out and counted in the log (the band-headroom row covers them); gain = Icp R1 Kv / f (V x 1/V). |

### The equations (model/loop.hpp)

- pfd: a reference edge sets up, a fb edge sets dn; with both set, both clear t_reset after the later edge;
  pfd_rst clears both and holds them. upl = up at ref + t_ld, dnl = dn at fb + t_ld, held as levels.
- pump: I = cp_en (up i_up(vctrl) - dn i_dn(vctrl)), taken at the middle of each interval (predicted).
- filter: C2 dv2/dt = I - (v2 - v1)/R1 + cal ga (vs - v2), C1 dv1/dt = (v2 - v1)/R1 + cal gb (vs - v1), vs the
  switches' common node fed from vcal through r_vcal (no source while pd = 1); stepped exactly for constant I:
  x(t) = x0 + t phi1(tA)(A x0 + b), phi1(z) = (e^z - 1)/z, from A's two real eigenvalues.
- oscillator: phase (cycles) = integral of f(band, vctrl(t)) dt (5-point Gauss-Legendre on the exact vctrl(t));
  held while pd = 1. Taps ph0, ph2, ph4, ph6 rise at phase 0, 1/4, 1/2, 3/4 (mod 1).
- divider: div_rst sets fb high and holds it; after div_rst falls, fb falls div.delay_s after the first tap0
  edge and rises div.delay_s after the N-th (N = 16 + p), then after every N more: the first period is N, as in
  the circuit (spice/divider.sp); fb falls one oscillator period after each rise.
- counter: the gate is open while cnt_en = 1 and cnt_clr = 0; counted: every tap edge inside. qa = parity of
  ph0/ph4 edges since the clear, q = (their count / 2) mod 16, qb = parity of ph2/ph6 edges, qf = 1 when the
  first counted edge was ph2/ph6; cnt_clk = not q3, so it falls at the 16th ph0/ph4 edge and rises at every
  32nd (the wrap); cnt_clr sets every bit to 0 and cnt_clk to 1. The bits reach the logic when the gate closes.
- events: reference edges, fb edges, pfd reset ends, sampler times and cnt_clk edges, in time order; between
  them the analog state moves in steps of at most 0.5 ns (25 ps while the pump drives vctrl); a phase crossing
  (divider, counter) is found inside a step by Newton's method on the phase.
- logic: the Verilated sb_ctrl, evaluated at each change of its inputs; rst_n falls, two edges of each clock
  pass with it low, and it rises at t = 0.

### Use from C++ (a bench around the model)

`#include "cases.hpp"` (with `-I model` and the Verilated `Vsb_ctrl`), then: `sb::Params P = sb::load_params(path);
sb::Log log(stderr); sb::VerilatedCtrl ctrl; sb::Loop L(P, ctrl, log);` set `L.ref` (period, first rising edge;
`loss_after`, `gap`, `shift` for a loss or a stop; `late_edge`, `late_by` for one edge late), `L.apb_writes` (address, data; written from the reference's second
rising edge, one every two periods, and queued writes go out from the next edge), `L.set_state(vctrl, v_c1,
phase)`; then `L.start()` (reset at t = 0) and `L.run(t_end)` as often as needed; `L.record()` holds the edges
and the logic's flag changes, `L.out()` the logic's outputs. Any `sb::Logic` may stand in for the Verilated one.

### Tests (`make model-test`)

| test | known answer | tolerance |
|---|---|---|
| filter | closed-form R1 C1 C2 step against fourth-order Runge-Kutta at 200 000 steps, six cases (switches open and closed, vcal driven and undriven, cold start) | 1 nV |
| filter charge | 1 ns of 50 uA with the switches open puts 50 fC on C1 + C2 | 1e-20 C |
| pfd charge | i_up (dt + t_reset) - i_dn t_reset for fb lagging by dt, and the mirror for fb leading; 50 / 40 uA, five phase errors | 1e-6 relative |
| open loop | b = 25 at wc = 1/sqrt(tz tp): margin atan(sqrt(b + 1)) - atan(1/sqrt(b + 1)) - wc T/2; unity gain at wc, and at half the gain | 1e-6 |
| step response | the event loop against the sampled charge-pump loop (charge as an impulse at each reference edge), steps of 10, 100 and -50 ps over 80 periods | 1% of the step |
| count | the quarter-cycle rule's n from the bits and cnt_clk edges against 4 f k T: 5 frequencies x 5 start phases x k = 1, 16, 31 | under 1 quarter cycle |
| code choice | figures on two banks of 125 MHz steps with every N f_ref 8 MHz off a decision point, nearer the faster code on one and the slower on the other (8 cold starts and 32 code-choice runs a N): code_excess_mhz | below 15.6 MHz |
| cal_err | coldstart on a bank above 5 GHz at every code, and on one below 4 GHz: cal_err = 1, no lock, non-zero exit | |
| bad parameters | text cut short, a missing key, a short table, a missing file: non-zero exit, a message naming the fault, no rows | |

The test inputs are `tests/cases/model_params_*.json`, generated by `tests/cases/make_model_params.py`
(synthetic, shaped like the architecture's budgets; not a measured corner).


## Logic (`rtl/`)

`sb_ctrl` is the control logic: synthesisable SystemVerilog, lint clean under `verilator --lint-only -Wall`,
synthesised by Yosys (`make rtl`). Bench `logic` (`bench/logic/run.py`, about 25 s) checks it: an Icarus reset
test (reset_unknown: X or Z bits of every variable after reset, with clocks running, stopped, started after
the release, and the reference alone running at the release) and a self-checking bench of the Verilated `sb_ctrl` closed around the loop model
(failures: 110 cases, a line each, plus the lint and the synthesis), on tests/cases/model_tt.json when it
exists, else on tests/cases/logic_review_tt.json, written from the review's numbers by
bench/logic/review_params.py.

| module | clock | what it is |
|---|---|---|
| `sb_ctrl` | all | top level: instances, resets, the reference toggle, the outputs forced by reference loss |
| `sb_seq` | ref_clk | sequencer: power-up, settling, calibration, close, wait for lock, locked, reference-loss hold, cal_err |
| `sb_cal` | ref_clk | band calibration: binary search from b5 down, least-difference register, count in quarter cycles |
| `sb_wraps` | cnt_clk | wraps of the ripple (c), 7 bits, saturating, cleared by cnt_clr |
| `sb_refwd` | cnt_clk | reference watchdog of a counting window: quiet when 5 cnt_clk edges in a row see no change of a 3-bit Gray count of reference periods, cleared by cnt_clr |
| `sb_lockdet` | ref_clk | lock and loss-of-lock detector (DR1) |
| `sb_refloss` | fb_clk | reference-loss detector and its return (DR2) |
| `sb_regs` | ref_clk | APB registers |
| `sb_sync2`, `sb_rstsync` | any | two-flop synchroniser; reset synchroniser |

### Clock domains and resets

| domain | clock | reset (asynchronous assert) | release |
|---|---|---|---|
| ref | ref_clk rising (pfd_rst's release flop, the reference toggle, the Gray count of periods and upl's sampling flop on its falling edge) | rst_n through `sb_rstsync` | two ref_clk edges after rst_n rises; a stopped reference keeps the domain in reset |
| fb | fb_clk rising (dnl's sampling flop on its falling edge) | rst_n and div_rst | div_rst falls on a ref_clk edge while the divider is held, so fb_clk is stopped (high) at the release; it falls one oscillator cycle later (dnl's flop takes dnl = 0, its reset value: the pfd is still held) and first rises N oscillator cycles after the release. fb rises when div_rst rises, with the domain's reset |
| cnt | cnt_clk rising | rst_n and cnt_clr | cnt_clr falls on a ref_clk edge while the ripple is held clear, so cnt_clk is stopped at the release; its first edge comes 16 ph0 cycles later |

div_rst and cnt_clr are 1 from reset, so rst_n rising never releases the fb and cnt domains while their clocks
run. The fb domain is reset again whenever the divider is held, which clears a reference loss that the divider's
hold would otherwise freeze.

### Crossings

| from | to | signal | how |
|---|---|---|---|
| fb (pfd sampler) | ref | dnl | `sb_sync2` in `sb_lockdet` |
| ref (pfd sampler) | ref | upl | taken on ref_clk's falling edge: set at ref + t_ld, still until the next ref + t_ld, so the flop has 2 ns - t_ld of set-up and 2 ns + t_ld of hold; read on the next rising edge |
| fb | ref | ref_lost, back | `sb_sync2` each |
| ref | fb | locked, waiting, ack, reference toggle, ref_gray (Gray: one bit changes at a time) | `sb_sync2` each, in `sb_refloss` |
| ref | cnt | reference periods, 3-bit Gray count (one bit changes a period) | `sb_sync2` a bit, in `sb_refwd` |
| cnt | ref | quiet (sb_refwd) | still for the read period, as c |
| cnt | ref | c (7 bits) | word still for the read period: the gate stops at the period's start |
| ripple | ref | cnt_bits (7 bits) | word still once the gate has stopped, read at the read period's end |
| fb (pfd sampler) | fb | dnl | taken on fb_clk's falling edge, one oscillator period after its rise (the divider's fb is high one fin period): set at fb + t_ld, still until the next fb + t_ld, so T_osc - t_ld of set-up (about 100 ps at tt) and (N - 1) T_osc + t_ld of hold; read on the next rising edge |
| fb | outputs | cp_en, pfd_rst, lock | forced by ref_lost without any clock (DR2) |

### Ports

| port | dir | width | reset | meaning |
|---|---|---|---|---|
| rst_n | in | 1 | | asynchronous reset, active low |
| ref_clk | in | 1 | | reference, 250 MHz |
| fb_clk | in | 1 | | divider output |
| cnt_clk | in | 1 | | ripple wrap (qb3), rises at 15 -> 0 |
| upl | in | 1 | | up sampled at ref + t_ld, a level for the period; taken on ref_clk's falling edge |
| dnl | in | 1 | | dn sampled at fb + t_ld, a level for the period; taken on fb_clk's falling edge in sb_refloss, through `sb_sync2` on ref_clk in sb_lockdet |
| cnt_bits | in | 7 | | {q3, q2, q1, q0, qa, qb, qf}, read after the gate has stopped |
| psel, penable, pwrite | in | 1 each | | APB, on ref_clk |
| paddr | in | 3 | | register address |
| pwdata | in | 8 | | write data |
| prdata | out | 8 | register at paddr | read data, a mux of registers by paddr |
| pready | out | 1 | 1 | always 1: no wait states |
| band | out | 6 | 32 | bank code in use: the trial code during calibration, then the chosen code; the forced code with CTRL.force_band |
| p | out | 4 | 4 | N - 16: taken from N through SETTLE while the divider is held, fixed at the calibration's start |
| isel | out | 2 | 01 | pump current, ICP register |
| pd | out | 1 | 1 | power-down: 1 until CTRL.enable |
| cal | out | 1 | 1 | loop tied to vcal: from reset through settling and calibration, and in cal_err |
| cp_en | out | 1 | 0 | pump on: from the close; 0 at once with ref_lost |
| pfd_rst | out | 1 | 1 | pfd held: released on the ref_clk falling edge after the divider's release; 1 at once with ref_lost |
| div_rst | out | 1 | 1 | divider held: released on a ref_clk rising edge at the close; one period high to realign after a reference loss |
| cnt_en | out | 1 | 0 | counting window: exactly k ref periods a trial |
| cnt_clr | out | 1 | 1 | ripple and wraps clear: high in each trial's apply period and whenever no trial runs |
| lock | out | 1 | 0 | locked (sequencer in its locked state); 0 at once with ref_lost |
| cal_done | out | 1 | 0 | the last calibration ended with a code in use; cleared when a new one starts and at power-down |
| cal_err | out | 1 | 0 | the last calibration ended at R = 0 or 63 (DR4); cleared when a new one starts and at power-down |
| ref_lost | out | 1 | 0 | reference lost (fb_clk domain), until the sequencer has taken the hold over |

### Registers (APB on ref_clk, 8 bits; no wait states)

A write out of range, to a read-only address or to address 7 is refused: the register keeps its value and
STATUS.bad_write is set.

| addr | name | field | bits | reset | meaning |
|---|---|---|---|---|---|
| 0 | CTRL | enable | 0 | 0 | start: power up, settle, calibrate, close; 0 returns to power-down at once |
| | | recal | 1 | 0 | write 1: a new calibration (also out of cal_err); reads 0 |
| | | force_band | 2 | 0 | no calibration: BAND's written code is used, loaded while no search runs |
| | | auto_recal | 3 | 1 | a new calibration when the wait for lock lasts 2 us |
| | | | 7:4 | 0 | written non-zero: refused |
| 1 | N | N | 4:0 | 20 | 16..20; taken through SETTLE, fixed at the calibration's start; an accepted write while enabled starts a new calibration |
| 2 | K | k | 4:0 | 16 | 1..31 reference periods a trial window; taken through SETTLE, fixed at the calibration's start |
| 3 | BAND | code | 5:0 | 32 | write: the forced code (0..63); read: the code in use (band) |
| 4 | ICP | isel | 1:0 | 01 | pump current setting (25, 50, 75, 100 uA) |
| 5 | STATUS | lock | 0 | 0 | lock and no reference loss (read only) |
| | | cal_done | 1 | 0 | read only |
| | | cal_err | 2 | 0 | read only |
| | | ref_lost | 3 | 0 | ref_lost synchronised to ref_clk (read only) |
| | | lol_sticky | 4 | 0 | lock was lost (loss of lock or reference loss); write 1 clears |
| | | bad_write | 5 | 0 | a write was refused; write 1 clears |
| 6 | LEASTDIFF | | 7:0 | 255 | least \|count - 4 N k\| of the last calibration, quarter counts, saturating at 255 (read only) |

### Sequence (`sb_seq`), in ref_clk periods

| state | periods | pd | cal | cp_en | pfd_rst | div_rst | leaves for |
|---|---|---|---|---|---|---|---|
| OFF | until CTRL.enable | 1 | 1 | 0 | 1 | 1 | SETTLE |
| SETTLE | 16 (bias, ring, vcal: DR3); N and K taken each period | 0 | 1 | 0 | 1 | 1 | CAL, or CLOSE with force_band |
| CAL | 6(k+2)+3: 111 at k = 16, 444 ns; more after a reference stop (see Calibration) | 0 | 1 | 0 | 1 | 1 | CLOSE, or ERR when R = 0 or 63 |
| CLOSE | 1: divider released on its first rising edge, pfd on the falling edge after it | 0 | 0 | 1 | 1 -> 0 | 0 | WAIT |
| WAIT | until lock; 500 (2 us) then SETTLE when auto_recal (R2-2): the timer starts at every entry | 0 | 0 | 1 | 0 | 0 | LOCKED, SETTLE |
| LOCKED | while the detector holds lock | 0 | 0 | 1 | 0 | 0 | WAIT (loss: lol_sticky), HOLD (ref_lost) |
| HOLD | until the fb domain has seen the reference's toggle change four times | 0 | 0 | 0 | 1 | 0 | ACK |
| ACK | until ref_lost and back have fallen (ack high) | 0 | 0 | 0 | 1 | 0 | REALIGN |
| REALIGN | 1: divider reset | 0 | 0 | 0 | 1 | 1 | CLOSE (no new search) |
| ERR | until CTRL.recal or a new N (DR4) | 0 | 1 | 0 | 1 | 1 | SETTLE |

From every state, CTRL.enable = 0 leads to OFF at the next edge. CTRL.recal or an accepted N write leads to
SETTLE from SETTLE, CAL, WAIT, LOCKED and ERR; in CLOSE, HOLD, ACK and REALIGN it waits and acts in WAIT. From
CTRL.enable's write: SETTLE at the next edge, calibration 100 periods later (sb_seq's T_SETTLE: vreg's filter
charged, R4-10), the close 111 periods after that (k = 16): the pump is on 212 periods (848 ns) after the write.

### Calibration (`sb_cal`)

| period | count | cnt_clr | cnt_en | band |
|---|---|---|---|---|
| start | 1 | 1 | 0 | held; target 4 N k latched |
| apply (bit b5 .. b0) | 1 | 1 | 0 | trial = bits kept \| this bit |
| count | k | 0 | 1 | trial |
| read and decide | 1 | 0 | 0 | trial; at the period's end the count is read |
| load | 1 | 1 | 0 | the least-difference code |
| finish | 1 | 1 | 0 | the least-difference code; R = 0 or 63 gives cal_err |

Count in quarter cycles (the contract's rule): n = 4 (16 c + q) + 2 qa + d, d = 0 when qa = qb, +1 when qa != qb
and qf = 1, -1 when qa != qb and qf = 0. A bit is kept when n > 4 N k (f too high: more capacitance). The
least-difference register keeps the trial code of least |n - 4 N k|, a tie going to the higher code; the search
result R is the bits kept, and with a monotonic bank R and R + 1 are both among the trials, except at R = 0 or
63, where cal_err ends the calibration.

Reference stops (R2-2). A stop only lengthens a window, so its trial reads high: kept, it is R itself (every
later trial is then slower than the target and dropped); dropped, its count lies near the target and it wins
the least difference away from R and R + 1. Three checks, in order:

| check | where | rule | then |
|---|---|---|---|
| void window | read period | the wraps counter saturated (127 wraps, 2032 cycles: twice the longest true window, 31 periods at 8 GHz), or `sb_refwd` saw 5 cnt_clk edges in a row with no change of the Gray count of reference periods (7 ns at the 1.4 ns cnt_clk of the flow, 27 ns at code 32 at tt; a running reference changes it every 4 ns, so 3 edges at most, and a count of 8 periods, unlike a toggle, comes back to a value only for a cnt_clk of 32 ns, 0.5 GHz) | the search starts again from its start period: 1 + (b + 1)(k + 2) periods more for a stop in the window of bit b5 - b |
| coarse result | the last read | least difference above bound = 4 N k / 32 + 2 (3.1% of the target and the count's quantisation: over half the bank's largest step near 4..5 GHz, 4.5% at ss, 2.8% at tt); or n(R) - n(R + 1) above 2 bound (more than the bank's largest step); or a least difference below both R's and R + 1's (a spoilt trial dropped near the target: in a monotonic bank no code is nearer than both); or, when R is not a power of two, n(R) - n(R + 1) above twice the mean step from K to R, (n(K) - n(R)) / (R - K), K = R less its lowest set bit, the kept trial before R (R read high in a bank of fine steps) | the whole search again, 1 + 6(k + 2) periods more; at most twice, then the code of least difference is loaded |
| target outside the bank | the last read | R = 0 or 63 | cal_err (first: no search again) |

So a stop inside a window ends in the right code and one calibration: a stop of 30 ns or more voids its
window (at tt); a shorter one spoils R or the least difference, and the coarse check searches again. Bench logic
sweeps stops of 3, 6, 10, 15, 20, 30, 60, 120 and 250 ns, 2, 8 and 14 periods into each of the six windows, held
high and held low (324 runs), and 1 us stops in each window. The 2 us timeout of the wait for lock (R2-2) is the last guard, for a band that does not
lock for any other reason. A bank with a gap wider than 2 bound at the target closes after three searches on
its code of least difference, LEASTDIFF above bound: a sign for software that the band is coarse.

### Lock detector (`sb_lockdet`) and reference loss (`sb_refloss`)

- late = upl or dnl (upl taken on ref_clk's falling edge, dnl through `sb_sync2`). The detector counts only
  in WAIT and LOCKED and is cleared while pfd_rst or cal is high, or ref_lost is seen: lock after 32 periods in
  a row with late low, loss after 4 in a row with late high (DR1); lock falls 5 periods after the first late up
  sample (4 late periods and the sequencer's edge), up to 2 more when dn is late first.
- ref_lost (fb_clk), while no ack is pending: LOCKED (the synchronised locked state high), dnl high at two fb
  edges in a row (dnl taken on each fb falling edge); WAIT (the synchronised waiting state high), the
  reference's Gray count of periods (ref_gray, through `sb_sync2` a bit on fb_clk) the same at three fb rising
  edges in a row after two edges of priming: a running reference leaves it the same at one edge at most while
  fb is under 2 f_ref, and a pull-in lead (up to a period) never trips it; found 22 to 26 ns after the first
  missing edge (bench logic). It forces cp_en = 0, pfd_rst = 1 and lock = 0 at once. The
  divider keeps running and the band is kept. Return: the reference toggle (a flop toggled on each falling reference edge), synchronised to fb_clk,
  changes four times; then `back` rises. The sequencer, on ref_clk again, sees ref_lost and enters HOLD (its own
  pump off and pfd held), sees back and raises ack; the fb domain clears ref_lost and back; the sequencer drops
  ack, holds the divider one period (REALIGN), and closes as at start-up: divider released on a rising edge,
  pfd on the falling edge after it, the 2 us timer restarted in WAIT. No new search.
