.. ----------------------------------------------------------------------------
.. design_review: the project's review table, finding by finding
.. ----------------------------------------------------------------------------

saved-band design review
========================

Every finding of the five reviews: the plan's first review (DR1..DR9), the second review of the plan
(R2-1..R2-3), the review of the first loop (R3-1..R3-13), the review of the built IP with the plan's fourth
section (R4-1..R4-14) and the review of its repairs (R5-1..R5-5). For each: the failing case, its severity, the fix
or the reason for none, the test or run that covers it, and its status with the figure and the run that made it.

A run is named ``bench@corner`` (a ``signoff sim`` run of that bench at that corner, or the bench inside a
whole ``signoff run``) or ``deck@corner`` (``tools/hand``); "CI run of DATE" is ``.ci/run`` on a clean clone.

Severity: **high** (a binding row fails or the IP does not work at a corner), **medium** (a budget or a test
is wrong, a row passes by luck), **low** (a margin or a record).

Status: **met** (the test ran, the figure is within its budget), **missed** (ran, outside its budget; on
``signoff/pending`` with its figure), **open** (its part is not built; on ``signoff/pending``), **fixed** (the
case held and the design now meets it), **did not hold** (the case was measured and did not fail; the test
stays as a guard), **recorded** (a figure with no gate).

First review (DR1..DR9)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 22 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status, figure (run)
   * - DR1
     - The lock window saw only a lagging fb: with the faster neighbouring band fb leads, ``late`` stays low,
       lock rises at the wrong phase.
     - high
     - Two identical samplers in the pfd (upl, dnl); late = either; the lock count runs only while waiting
       for lock or locked, cleared while pfd_rst or cal.
     - Bench pfd: fb - ref over +-1 ns, upl and dnl read on both sides (row pfd_dr1_readings). Bench logic:
       the faster neighbouring band and N changed while locked.
     - pfd: met, 0 wrong readings at tt, ss, ff (CI run of 2026-12-20). Logic bench: met: the faster neighbouring band, N changed while locked, and lock falling 4.5-5.5 periods after the first late period, in 122 cases with 0 failures (logic@tt, 2026-12-20).
   * - DR2
     - Reference loss detected on a racing edge, undone on a stopped clock: the loop chatters or hangs with
       ref_lost set.
     - high
     - dnl read on the next fb edge; ref_lost forces cp_en = 0, pfd_rst = 1, lock = 0 without ref_clk; the
       divider keeps running; return through a reference toggle synchronised to fb_clk and a handshake.
     - Bench logic and bench model: 1 us losses held high and held low at four phases, N = 16 and 20 (row
       relock_time at tt, ss, ff).
     - met: 16 of 16 loss cases and 12 losses during the wait for lock end in relock with the band kept (logic@tt, 2026-12-20); relock_ns 332 / 342 / 304 ns at tt / ss / ff (model) (CI run of 2026-12-20 20:16)
   * - DR3
     - Calibration counted before vctrl reached vcal (C1 charged through R1 from 0 V): the b5 window read 3-4
       counts low.
     - high
     - cal = 1 from reset; a second switch ties the R1-C1 node to vcal; vcal from a low-impedance source,
       (R_vcal + Ron)(C1 + C2) <= 5 ns; 16 periods of settling; the model carries both switches.
     - Bench bias_lpf from a 0 V supply ramp: \|vctrl - vcal\| at the six trial windows' starts, <= 2 mV (row
       dr3_vctrl_at_windows); bench bias (row vcal_time_constant); the model's cold starts from 0 V.
     - met: \|vctrl - vcal\| at the windows' starts at most 0.037 mV (bias_lpf at tt, ss, ff, 2026-12-20); vcal's time constant 2.21 / 4.76 / 1.01 ns (bias@tt/ss/ff); the model's cold starts from 0 V through both switches (lock_ns).
   * - DR4
     - A target outside the bank had no safe end: N = 21..31 accepted, auto_recal swept the lanes' clock.
     - high
     - N 16..20, others refused with bad_write; cal_err terminal; the range rows measure bands 63 and 1 at vcal.
     - Bench logic: N = 15, 21, 31 and K = 0 written; a band table shifted past the bank (cal_err, pump off,
       no lock, no recalibration for 10 us).
     - met: N = 15, 21, 31 and K = 0, 32 refused with bad_write; bank shifted past each end: cal_err, pump off, no lock, no recalibration for 10 us, left by CTRL.recal and by a new N (logic@tt, 2026-12-20).
   * - DR5
     - Bandwidth and margin failed at the R and C corners: nothing held Icp R1 Kv/f.
     - high
     - i_cp = alpha vdd / R_b with R_b of R1's kind; b = C1/C2 about 25; bandwidth as the open-loop unity-gain
       frequency with the sampling delay.
     - Bench cp (row icp_r1), bench osc (Kv/f rows), bench model (rows bandwidth_low, bandwidth_high,
       phase_margin at each N's lock point, and the span rows).
     - met: bandwidth 9.46-10.46 / 7.93-10.19 / 10.59-11.33 MHz, margin at least 60.25 / 59.01 / 58.61 deg at each N's lock point at tt / ss / ff (model) (CI run of 2026-12-20 20:16); Icp R1 0.703 / 0.697 / 0.736 V (cp@tt/ss/ff, 2026-12-20). The span rows: see R3-2.
   * - DR6
     - The logic counted the ripple counter's wrong edge, and nothing cleared it.
     - high
     - Each tff clocks on the previous qb; cnt_clk = qb3 rises at the wrap; cnt_clr in each trial's apply
       period; the model forms the count by the same rule.
     - Benches cnt and cnt_long: windows ending at the wraps, the count formed the logic's way; the ripple
       holds its count two periods at 125 C.
     - met: counts within one quarter cycle, windows at the wraps, the hold after 8 ns at tt, ss, ff and ss cold (cnt, cnt_long, signoff sim, 2026-12-20).
   * - DR7
     - A whole-cycle count can miss the code-choice row by two steps.
     - high
     - Count half cycles (R3-9 then asks for quarter cycles).
     - Bench cnt (the low bits); bench model row code_choice over N = 16..20 and start phases.
     - met: quarter bits right in every window at 5 and 11.5 GHz (cnt@tt/ss/ff); code_excess_mhz 0 / 0 / 0 MHz at tt / ss / ff (model) (CI run of 2026-12-20 20:16); the count arithmetic forced through every qa, qb, qf in bench logic.
   * - DR8
     - A 2.5 : 1 bank did not cover 4.0-5.0 GHz at every corner; the divider's slowest rate at ss.
     - high
     - Bank sized from the corners (about 3 : 1), f(63, vcal) <= 3.969 GHz and f(1, vcal) >= 5.031 GHz at every
       corner, doubled wires included; div23 and tff hold at the slowest rate at ss.
     - Bench osc at every corner, single and doubled wires (rows range_*, bank_*_guard*); bench div at both
       ends.
     - met: f(63, vcal) 2.282 / 1.363 / 3.858 GHz, f(1, vcal) 9.436 / 6.731 / 12.740 GHz at tt / ss / ff; least guards 110.8 MHz (band 63, ff) and 841.4 MHz (band 1, ss, doubled wires) (osc, CI run of 2026-12-20 20:16); divider right at both ends at every corner (div).
   * - DR9
     - The CI budget did not fit the simulator's speed.
     - medium
     - Band tables in one transient; the loop's two runs; at most 200 core-minutes (issue 6) and 25 minutes a
       bench.
     - Every bench timed with ``signoff sim ... --corner ss``; one whole ``signoff run`` timed on 8 cores.
     - missed, out of reach with the specification's work: the whole CI takes 403.6 core-minutes, 63.8 minutes wall on 8 cores (CI run of 2026-12-21 09:09, commit c68e986; 333.8 in the CI run of 2026-12-21 01:16) against 200; the specification's rows and faults alone take 292.9 (R4-8; pending ci-budget; doc/ci-budget.md, The budget by bench); the longest bench run loop@ff, 42.6 minutes wall, over the 25 minutes a bench; bench flow 28.6 minutes against its 8 (pending flow-time).

Second review of the plan (R2-1..R2-3)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 22 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status, figure (run)
   * - R2-1
     - A weak latch lets the ring hold a static common-mode state.
     - high
     - The latch is half the main pair (a quarter and three eighths held the state at ss).
     - Bench ring_start: both alternating common-mode states and the DC point, vctrl 0 and vdd, codes 0 and 63
       (rows ring_start_cm, ring_start_swing).
     - fixed: 12 of 12 cases oscillate at tt, ss, ff, least swing 0.959 vdd, with the real bias driving vco_vi (ring_start, 2026-12-20).
   * - R2-2
     - A reference stop during calibration leaves a wrong band and no retry.
     - medium
     - sb_seq starts the 2 us auto_recal timeout on every entry to the wait for lock, the first included.
     - Bench logic: a 1 us reference stop inside each of the six trial windows, ending in a right code and
       lock.
     - fixed: a watchdog on cnt_clk voids a window the reference stopped in, and a spoilt search runs again (at most twice); 54 stop cases (3 to 250 ns, three places in each window, held high and low) end on the right code and lock; the 2 us timeout on every entry to the wait (logic@tt, 2026-12-20).
   * - R2-3
     - Bias start-up tested on a supply ramp only.
     - medium
     - Bias starts from a state (sense and kick), not an edge.
     - Bench bias: pd falling on a settled vdd, twice, and the 0 V ramp (rows bias_start_pd1, bias_start_pd2,
       bias_start_ramp).
     - met: start from pd falling and from the ramp at every corner: ramp 12.1 / 15.6 / 10.6 ns (bias@tt/ss/ff, 2026-12-20).

Review of the first loop (R3-1..R3-13)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 22 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status, figure (run)
   * - R3-1
     - At ss with doubled wires a calibrated band can leave its target out of reach: 6.7 MHz of headroom at
       codes 7/8, less the 7.8 MHz that the choice error allows.
     - high
     - Bank LSB 0.323 fF with the weights solved at 1.8 x the wire (doubled-wire carries), a linear two-pair tuning amplifier.
     - Bench osc: band headroom row at every corner, doubled wires too.
     - fixed: least headroom 128.0 / 53.8 / 178.1 MHz, doubled wires 126.1 / 35.6 / 180.1 MHz at tt / ss / ff (osc, CI run of 2026-12-20 20:16; row bank_headroom, at least 30).
   * - R3-2
     - Bandwidth leaves 7-13 MHz at lock points away from vcal (Kv/f 0.26 to 0.19 /V over the window's top;
       the pump's current sags there).
     - high
     - A stronger, linear gain (vco_vi's two-pair amplifier into Rg); a flat pump (Icp within +-0.9%); the filter re-centred on Kv/f 0.379 /V.
     - Bench model: bandwidth and margin at each N's lock point and over the whole span of lock points;
       Icp R1 Kv/f over the span.
     - partly met: span bandwidth 8.92-10.94 / 7.25-10.80 / 10.26-11.50 MHz, span margin at least 59.85 / 58.08 / 58.59 deg at tt / ss / ff (model) (CI run of 2026-12-20 20:16); missed: Icp R1 Kv/f over the span at ss, 0.1901 (CI run of 2026-12-20 20:16) against at least 0.2067, where Kv/f falls across the window's top (pending span_gain_low, vco_gain_span_low).
   * - R3-3
     - Pump mismatch breaks the static phase error untrimmed: zero-charge phase error sigma 26 ps (pfd_cp deck
       with mm = 1, 12 seeds at tt).
     - high
     - The pump rebuilt: dn sources servoed on the idle balance in the dummy node, up sources from a reference held at vctrl; 16-fin servo pairs; bench pfd_cp_mm (16 seeds); the loop's settling run draws the worst seed.
     - A 16-seed pfd + pump mismatch run (offset at 3 sigma, sigma(dI/I)); the loop's settling run draws the
       worst seed.
     - fixed: sigma(dI/I) 0.36 / 0.41 / 0.54 %, offset \|mean\| + 3 sigma 6.34 / 7.98 / 5.80 ps at tt / ss / ff (pfd_cp_mm, 2026-12-20); static phase error untrimmed 5.14 / 5.84 / 2.60 ps at tt / ss / ff (loop, run (a) at the worst seed) (CI run of 2026-12-20 20:16).
   * - R3-4
     - Duty at ss uses most of its +-3% before mismatch (47.6% at 5 GHz with mm = 0).
     - medium
     - phase_buf's output pull-up 10 fins against 8.
     - Bench duty: duty of ck0..ck7 into the lanes with mm = 0, every corner (50 +- 1%).
     - fixed: 48 seeds, each read at its own 5.0 GHz (issue 26): duty 48.95-52.40 / 48.30-52.35 / 49.18-52.02 %, spacing 2.03 / 2.09 / 1.97 ps at tt / ss / ff (ring, CI run of 2026-12-23 08:38).
   * - R3-5
     - The oscillator follows the supply 5.6 times as much as vctrl, and runs in power-down (3.88 GHz,
       1.03 mA with pd = 1).
     - high
     - pd into vco_vi (tracking device, tuning path and amplifiers off; vtp to vdd, vtn to vss; keepers on the stage outputs).
     - Supply sensitivity row over the span of lock points; power-down row (ring stopped, no edge on the
       lanes, supply current under 10 uA).
     - fixed: power-down 2.18 / 5.81 / 2.63 uA, no edge; supply sensitivity 0.058 / 0.111 / 0.053 times vctrl's at tt / ss / ff with the ring on vreg (osc_supply, CI run of 2026-12-22 21:50; on vdd 5.38 / 6.50 / 4.27).
   * - R3-6
     - The transistor loop at ff never runs its ten periods (op fails at xbias.pdb).
     - high
     - Cause: Newton diverges from the zero first guess on the kit's FinFETs below about -25 C (a simulator stall, no device NaN at a real bias). Run (b) starts from 0 V with the supply ramped and no operating point; the pump's slow nodes held through its lead.
     - Bench loop at ff: rows lock, static_phase_error, reference_spur.
     - met: lock at tt, ss and ff (CI run of 2026-12-20 20:16): run (b) fb - ref 15.5 ps falling to -1.6 ps at ff, 20 ring cycles in every period, 1.76 mW; run (a) 2.60 ps static error, -82.9 dBc spur. Run (b) at ss first failed in the CI run of 17:30 (its hold was never applied: doc/failures.md, Loop).
   * - R3-7
     - The range rows use an ideal bias.
     - medium
     - Bias drives vco_vi in bench osc and ring_start.
     - Bench osc, bench ring_start.
     - fixed: bench osc and ring_start run the real bias (2026-12-20).
   * - R3-8
     - Floating bank plates might drift during a calibration window.
     - low
     - Kept as a row (the case did not hold at tt and ff in the reviewer's runs).
     - Bank settling row: the code stepped as the search steps it, f over a k = 16 window within 2.4 MHz of
       the settled one, every corner.
     - did not hold: f over the window after the step within 0.243 / 0.295 / 0.195 MHz of the settled one at tt / ss / ff (osc_settle, 2026-12-20; row bank_settle, 2.4 MHz).
   * - R3-9
     - The code choice has no room for drift or offsets with half-cycle counts (7.8 MHz each).
     - high
     - Count quarter cycles (taps on ph0, ph2, ph4, ph6, all eight ring nodes equally loaded); bank settling
       within 2.4 MHz; vctrl within 1 mV of vcal at each window start.
     - Bench cnt: the quarter bits; bench model row code_choice.
     - fixed: counts within one quarter cycle, quarter bits right at 5 and 11.5 GHz at tt, ss, ff (cnt, 2026-12-20); cnt_gate samples en on all four taps (qa, qb, qf).
   * - R3-10
     - The revised budgets need a stronger, flatter oscillator gain and a re-centred loop.
     - high
     - vco_vi rebuilt (It from a device-tracking NMOS, tuning by two amplifiers into Rg); cp as R3-3; lpf R1 13.8 k, C1 5.88 pF, C2 0.235 pF; switches 24 and 160 fins.
     - Bench osc (Kv/f at vcal and over the span), bench cp (Icp over the span), bench lpf and bias (the
       switches' time constant), bench model (bandwidth).
     - partly met: Kv/f at vcal 0.379 /V at tt; over the span 0.341-0.414 (tt), 0.278-0.393 (ss), 0.366-0.407 (ff) (osc, 2026-12-20; ss under 0.288, pending vco_gain_span_low); Icp within +-0.45 / 0.91 / 0.59 % (cp); vcal time constant 4.76 ns at ss (bias).
   * - R3-11
     - Sizes for the static phase error at 3 sigma: sigma(dI/I) 14% as built.
     - high
     - As R3-3.
     - The pump's 16-seed mismatch run: sigma(dI/I) <= 4.2% at the default isel, recorded for the others.
     - fixed: sigma(dI/I) 0.32-0.41 % at all four isel settings at tt; offset at 3 sigma 10.24 / 6.34 / 5.29 / 4.67 ps at isel 00 / 01 / 10 / 11 (pfd_cp_mm by hand at tt, 2026-12-20; only isel 01 has a row).
   * - R3-12
     - The crossings of the corners break the pfd (reset pulse 105 ps, t_ld 432 ps slow-cold) and the gain
       budget (+22% / -21% at the passive crossings); operating points fail slow-cold.
     - high
     - pfd delays from ideal R into gate loads (no starved stages); the oscillator's gain from a device-tracking current and an R-set tuning path; cold operating points as R3-6; the decks start from a supply ramp.
     - Each block's shortest bench at the four crossings (doc/crossings.md); the failed ones kept as rows or listed.
     - partly met: the pfd's rows met at all four crossings (pfd rows _cold and _hot, 2026-12-20); every bench runs to its end at every crossing; still missed at a crossing and listed: bias currents and power, lpf leakage, the divider's slow end, the oscillator's gain (doc/crossings.md; pending rows crossing-bias-currents and the like).
   * - R3-13
     - The review table was not where the specification names it.
     - low
     - This file, with every finding's failing case, severity, fix, test and status.
     - This file.
     - fixed

Review of the built IP (R4-1..R4-14)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 22 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status, figure (run)
   * - R4-1
     - The ring follows the supply: at ss 1 mV rms of white vdd noise to 100 MHz adds about 14 ps rms; 3.4 mV of
       drift after calibration uses the band headroom.
     - high
     - A regulated supply for the ring, vco_vi and the first buffer stages (vreg from a supply-independent vref);
       vco_supply tightened to 0.3; a supply line in the jitter budget (architecture, The ring's supply).
     - Bench vreg; osc_supply with vreg in the path; the jitter budget's supply line.
     - built (CI run of 2026-12-22 21:50, clean clone of a143bc8, SIGNOFF OPEN): vreg's rejection at ss 24.65 dB (row 20), its start 0.0071 / 0.1189 / 0.0114 mV at the search's first window (row 0.3), the supply line 0.448 ps for 1 mV rms at ss (row 1.5), jitter 3.865 ps at ss with vreg's own noise 2.748 of it (row 4), vco_supply 0.058 / 0.111 / 0.053 (row 0.3), the power-down current 2.18 / 5.81 / 2.63 uA (row 10), the duty rows 48.11-51.86 % at 3 sigma over tt, ss, ff and doubled wires. vreg's own power 122.59 uW at ff against 100 (pending vreg_power).
   * - R4-2
     - The loop's gain follows the ring's current-limited share: slow devices, 125 C, R and C -20%: crossing
       5.40 MHz, margin 52.7 deg against 7-13 MHz.
     - high
     - Loop-gain calibration (count at vcal +- 70 mV, set isel); a second transconductor branch that flattens
       Kv/f across the window's upper half.
     - Model rows for the crossing 7.5-12.5 MHz and margin >= 55 deg at every corner; bench model at the four
       crossings; logic cases for each isel.
     - open: architecture, Order of work, step 7 (pending vco_gain_span_low 0.2877 /V and span_gain_low 0.1902 at ss, CI run of 2026-12-21 09:09; crossing-osc-gain).
   * - R4-3
     - model_agreement mostly measured the static phase error: run (a) settles 2.6-5.8 ps from zero, so its step
       about its settled value differs from the model's 100 ps by that offset (5.86 / 6.09 / 3.82 % against spe
       5.15 / 5.83 / 2.60 ps); a loop 1.7 times slower than the model would read about 19% and pass.
     - high
     - The model starts from run (a)'s own initial deviation from its settled value and each response is read
       as a fraction of its own deviation, so an offset reads 0; project rows model_agreement_t50 and
       model_agreement_t10 (times to 50% and 10% of the initial deviation, model within 20% of the transistors').
     - tests/test_loop.py: a pure offset reads 0; responses 1.25 and 1.7 times slower in both orders read their
       expected figures and the time rows catch the 1.7; a garbled model-step file fails. Rows model_agreement,
       model_agreement_t50, model_agreement_t10 at tt, ss, ff.
     - fixed: step_err_pct 2.93 / 2.13 / 5.58 % at tt / ss / ff (5.86 / 6.09 / 3.82 before, mostly the offset); t50 within 5.56 / 4.09 / 10.80 %, t10 within 4.06 / 0.65 / 9.22 % of the transistors' (t50 11.55 / 15.13 / 9.95 ns on transistors) (loop, CI run of 2026-12-21 09:09; rows model_agreement, model_agreement_t50, model_agreement_t10, at most 20).
   * - R4-4
     - The model row's circuit fault was caught by a stand-in: ``make fault-pump-model`` scaled the committed tt
       parameter file by bench cp's Icp; bench model never saw the patched pump.
     - medium
     - cp_mirror_x2 is a [[fault]] with fails = "spec:bandwidth_high": signoff reruns bench model on the patched
       copy at tt, ss and ff; the own test, its script and its test retired.
     - The fault in ``signoff run``.
     - fixed: caught by signoff's rerun of bench model on the copy, bw_max_mhz 18.47 to 21.37 MHz at tt, ss, ff, all three above 13 (faults, CI run of 2026-12-21 09:09); its cost 30.3 core-minutes against about 7.5 for the own test (doc/ci-budget.md).
   * - R4-5
     - Three pump sources drew too little mismatch (Nsan, Nsbn, Nscn at 0.71 times their own), and the worst of
       16 seeds was ranked in a deck at vdd/2 whose offsets differ from run (a)'s at the same seed by more than
       the gap between the top seeds.
     - high
     - Every FinFET line draws 10 mV over the root of its own fins; run (a) runs the three worst seeds of the mm
       deck's ranking (by \|offset - 1 ps\|: run (a) settles 0.2-2 ps more negative than the deck) and reports the
       worst. The deck at run (a)'s conditions was tried and ranked no better (doc/failures.md, Loop).
     - tests/test_netlist.py reads every FinFET line of spice/ (it named the three lines before the fix); bench
       pfd_cp_mm; bench loop's spe at tt, ss, ff.
     - fixed: every FinFET line draws its own fins (tests/test_netlist.py); pump_offset_3sigma 7.13 / 8.94 / 5.67 ps at tt / ss / ff (pfd_cp_mm, CI run of 2026-12-21 09:09; 8.92 at ss before, row 10); static phase error untrimmed 5.152 / 6.048 / 3.025 ps, worst of seeds 3, 9, 16 (tt, ss) and 9, 3, 16 (ff), seed 9 each time (loop, CI run of 2026-12-21 09:09; 5.148 / 5.832 / 2.597 at one deck-ranked seed before). Cost: bench loop 147.5 core-minutes in CI against about 81.
   * - R4-6
     - Measurements with no known-answer test: blocks.fit's locked vctrl and Kv, the noise referral and the
       pump's on fraction, run (b)'s edge pairing and vctrl sampling, the mm deck's charge windows.
     - medium
     - Pure functions split out of the runs (fit_lock, vco_referred, pump_averaged, tran_edges), the figures
       unchanged; known answers for each.
     - tests/test_fit.py (a known cubic), tests/test_noise_referral.py (a .noise stub with a known gain),
       tests/test_loop.py (a synthetic run (b) file), tests/test_pump.py (the mm deck's own edges with a
       synthetic pfd and pump). Each slip of a factor of 2, a gain used unsquared and a swapped edge was planted
       in a scratch copy and failed its test.
     - fixed: the tests pass in CI (CI run of 2026-12-21 09:09: 1295 passed).
   * - R4-7
     - The pfd at doubled wires (reset pulse 71.8 ps, t_ld 155.1 ps at ss) and the crossings' block misses.
     - medium
     - The pfd's delays held at doubled wires; each crossing miss mended or restated.
     - Bench pfd at wirex = 2; bench model at the crossings.
     - open: architecture, Order of work, step 7 (pending wire2x-pfd-reset, wire2x-pfd-t-ld, ``crossing-*``).
   * - R4-8
     - CI over its budget: 333.8 core-minutes and 53.7 minutes on 8 cores (CI run of 2026-12-21 01:16) against
       200.
     - high
     - Transients sized to what their rows read, faults aimed at the shortest run that catches them, each cut
       measured before and after (doc/ci-budget.md).
     - The clean-clone CI's core-minutes, whole and by bench (tools/cpu_by_bench.py).
     - missed, out of reach with the specification's work: 403.6 core-minutes and 63.8 minutes wall on 8 cores (CI run of 2026-12-21 09:09, commit c68e986), the specification's rows and faults alone 292.9 of it, the project's decks 104.6; the cuts saved about 60 (ring 42 -> 22.0, osc 41.3 -> 32.3, the layout fault 21.2 -> 1.4, model, pfd, cnt) and R4-4 and R4-5 added about 90 (pending ci-budget; doc/ci-budget.md, The budget by bench).
   * - R4-9..R4-14
     - The plan's fractional-N section: a DC bleed breaks the spur (R4-9), vreg's restart (R4-10), the gain
       measurement's error (R4-11), the quantization noise's budget (R4-12), tap errors near an integer (R4-13),
       the fractional lock time (R4-14).
     - high
     - Folded into the plan (architecture, The fourth plan).
     - The tests the review names, with each part.
     - open: architecture, Order of work, steps 6 to 9. R4-10's part built: a 100-period settling wait and vreg's small-Rf filter; row vreg_cal, vreg over the search against its dc value, 0.013 / 0.101 / 0.037 mV at tt / ss / ff (was 8.2 / 20.1 / 2.4; bench vreg, CI run of 2026-12-22 21:50).

Review of the review repairs (R5-1..R5-5)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 22 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status, figure (run)
   * - R5-1
     - The step comparison was lenient when the transistors are slower: the time errors were read in % of the
       transistors' time, so a loop 1.25 times slower read 20.0% and passed while one 1.25 times faster read 25%;
       a loop of 0.8 times the model's gain at ss would cross near 6.5 MHz with every agreement row met.
     - medium
     - The time errors in % of the shorter of the two times; a project row of the transistor loop's own crossing,
       the model's crossing at the step run's lock point times t50_model / t50_tran, 7 to 13 MHz (loop_crossing);
       the step run with no mismatch, as the model has none.
     - tests/test_loop.py: responses 1.25 times slower and 1.25 times faster both read 25.0% and fail the 20%
       rows; the crossing figure from a known pair. Row loop_crossing at tt, ss, ff.
     - fixed: loop_crossing 9.102 / 7.452 / 9.983 MHz at tt / ss / ff (the model's 9.472 / 7.635 / 10.773 MHz at the step run's lock point times t50_model / t50_tran); t50 within 4.06 / 2.46 / 7.91 % and t10 within 3.11 / 0.98 / 9.77 % of the shorter time; step_err_pct 2.00 / 1.93 / 4.49 % (loop, CI run of 2026-12-21 16:18). At ss the crossing stands 0.45 MHz above its 7 MHz floor.
   * - R5-2
     - The static phase error was read from a run that had not settled: loop@tt's seed 9 was still moving
       0.02-0.03 ps a period at period 79; the settled test (1 ps) let the tail through, and RUN_A_SHIFT (-1 ps)
       was mostly that tail.
     - medium
     - The settled test at 0.2 ps between the last two 10-period means, every run's drift printed; the static
       error from three seed runs started at their seed's settled error (vctrl and the R1-C1 node at the lock
       point, fb at the mm deck's offset), 30 periods each; the seeds ranked by the mm deck's \|offset\| with no
       shift; the mm deck holds vctrl at the lock point (at vdd/2 it ranked ss's seeds in reverse, 0.46-1.20 ps off).
     - tests/test_loop.py: the 0.2 ps settled test, a run not settled is not locked, the seed runs' start state,
       the mm deck's vctrl. Bench loop at tt, ss, ff: spe_ps and every seed run's drift (seed_drift_max_ps).
     - fixed: spe_ps 2.467 / 2.821 / 1.697 ps at tt / ss / ff, seed 16 each time, every seed run's drift at most 0.023 / 0.016 / 0.027 ps (loop, CI run of 2026-12-21 16:18; 5.152 / 6.048 / 3.025 ps from the unsettled runs before). The deck still ranks positive seeds 0.28-0.75 ps beyond their runs (pending loop-seed-ranking, with why the worst seed is held).
   * - R5-3
     - Run (a)'s slow tail was its time step: trap at a 5 ps largest step gave a 41-period tail at tt and a
       settled error 0.75 ps off the same deck at 2 ps. A smaller finding: the servo's random offset was unjudged
       (cp_offset_dummy reads mm = 0): seed 9 rested 15.8 mV from vctrl.
     - high
     - Run (a)'s method and step chosen by convergence, the same at every corner: gear with chgtol 1e-17 at 5 ps,
       held against 2.5 ps; the trap try and gear retry at ff gone. The servo's offset cut (four times its fins
       and current, degenerated mirrors) and judged over the sixteen seeds (row pump_servo_offset_3sigma, 10 mV).
     - ``make loop-convergence CORNER=tt`` and ``CORNER=ss`` (the step run at 5 and 2.5 ps; doc/convergence.md);
       bench pfd_cp_mm's servo offset per seed.
     - fixed: gear at 5 ps against 2.5 ps on the step run, settled error 0.007 ps (tt) and 0.024 ps (ss) apart, t50 and t10 within 0.05% and 0.12% (make loop-convergence, 2026-12-21 14:08-14:31, on the pump before R5-4), and 0.019 ps (tt) and 0.045 ps (ss), t50 and t10 within 0.06% and 0.15%, on the final tree with the pump of R5-4 (17:32-17:54; doc/convergence.md); the step run's tail is the model's mode (15.2 against 15.1 periods at tt, 23.8 against 23.1 at ss); pending loop-settle-tail closed. Servo offset 5.70 / 5.59 / 5.59 mV at 3 sigma of 16 seeds (pfd_cp_mm, CI run of 2026-12-21 16:18; 23.46 mV at tt before), row pump_servo_offset_3sigma met.
   * - R5-4
     - The dummy node was sized for 10 mV (100 fF): a 100 ps up pulse moved it 47 mV, and the fractional mode's
       unpaired pulses (up to 1.2 ns at isel 11, 160 fC at ff) would rail it, making each pulse's charge depend on
       the pulses before it.
     - high
     - Cdum 15 pF with the servo re-compensated (Rz 7.5 kohm, Cvbn 10 pF: the zero at 2.1 MHz below every
       crossing); a buffer onto the node and a third switch position compared and not built (doc/pump.md, the
       choice). Bench cp and the model's pump run read each vctrl point from its own operating point.
     - Bench cp_pulse: seeded trains of widths 40 ps to 1.2 ns at isel 00 and 11, the charge of each pulse against
       its width and the one before, rows cp_dummy_swing (20 mV), cp_pulse_memory (1%), cp_servo_margin (60 deg);
       the table pulse_charge.csv for the fractional model; tests/test_cp_pulse.py.
     - fixed: largest \|dummy - vctrl\| at isel 11 10.60 / 10.02 / 13.49 mV at tt / ss / ff (row 20); the charge's dependence on the pulse before 0.108 / 0.057 / 0.249 % (row 1); servo margin 73.3 / 70.1 / 76.1 deg (row 60) (cp_pulse, CI run of 2026-12-21 16:18); 16.17 mV and 66.0 deg at slow devices with R and C -20% (cp_pulse, signoff sim, 2026-12-21). The table pulse_charge.csv stands in each cp_pulse run folder for the fractional model. Cost: 29 pF of ideal capacitors in the pump, 617 to 936 um2 at the density measured from the models (doc/pump.md). Not modelled: the loop model's pump has no dummy node, so the servo's recovery after long acquisition pulses is not in its lock time (not measured).
   * - R5-5
     - tests/faults/cp_mirror_x2.patch carried stale context (sqrt(64), sqrt(128)); GNU patch applied it with fuzz,
       ``git apply`` refused it.
     - low
     - The patch made again from the current spice/cp.sp, the same planted slip.
     - tests/test_faults.py: ``git apply --check`` of every patch in tests/faults (fails if git is missing).
     - fixed: every patch in tests/faults applies with ``git apply --check`` (tests/test_faults.py, in the test run of the CI run of 2026-12-21 16:18); cp_mirror_x2 still caught by signoff's rerun of bench model on the copy, bw_max_mhz 18.34 to 21.32 MHz at tt, ss, ff against at most 13 (faults, CI run of 2026-12-21 16:18).
