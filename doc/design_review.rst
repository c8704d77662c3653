.. ----------------------------------------------------------------------------
.. design_review: the project's review table, finding by finding
.. ----------------------------------------------------------------------------

saved-band design review
========================

Every finding of the three reviews: the plan's first review (DR1..DR9), the second review of the plan
(R2-1..R2-3) and the review of the first loop (R3-1..R3-13). For each: the failing case, its severity, the fix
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
     - pfd: met, 0 wrong readings at tt, ss, ff (CI run of 2026-12-20). Logic bench: STATUS_DR1_LOGIC
   * - DR2
     - Reference loss detected on a racing edge, undone on a stopped clock: the loop chatters or hangs with
       ref_lost set.
     - high
     - dnl read on the next fb edge; ref_lost forces cp_en = 0, pfd_rst = 1, lock = 0 without ref_clk; the
       divider keeps running; return through a reference toggle synchronised to fb_clk and a handshake.
     - Bench logic and bench model: 1 us losses held high and held low at four phases, N = 16 and 20 (row
       relock_time at tt, ss, ff).
     - STATUS_DR2
   * - DR3
     - Calibration counted before vctrl reached vcal (C1 charged through R1 from 0 V): the b5 window read 3-4
       counts low.
     - high
     - cal = 1 from reset; a second switch ties the R1-C1 node to vcal; vcal from a low-impedance source,
       (R_vcal + Ron)(C1 + C2) <= 5 ns; 16 periods of settling; the model carries both switches.
     - Bench bias_lpf from a 0 V supply ramp: \|vctrl - vcal\| at the six trial windows' starts, <= 2 mV (row
       dr3_vctrl_at_windows); bench bias (row vcal_time_constant); the model's cold starts from 0 V.
     - STATUS_DR3
   * - DR4
     - A target outside the bank had no safe end: N = 21..31 accepted, auto_recal swept the lanes' clock.
     - high
     - N 16..20, others refused with bad_write; cal_err terminal; the range rows measure bands 63 and 1 at vcal.
     - Bench logic: N = 15, 21, 31 and K = 0 written; a band table shifted past the bank (cal_err, pump off,
       no lock, no recalibration for 10 us).
     - STATUS_DR4
   * - DR5
     - Bandwidth and margin failed at the R and C corners: nothing held Icp R1 Kv/f.
     - high
     - i_cp = alpha vdd / R_b with R_b of R1's kind; b = C1/C2 about 25; bandwidth as the open-loop unity-gain
       frequency with the sampling delay.
     - Bench cp (row icp_r1), bench osc (Kv/f rows), bench model (rows bandwidth_low, bandwidth_high,
       phase_margin at each N's lock point, and the span rows).
     - STATUS_DR5
   * - DR6
     - The logic counted the ripple counter's wrong edge, and nothing cleared it.
     - high
     - Each tff clocks on the previous qb; cnt_clk = qb3 rises at the wrap; cnt_clr in each trial's apply
       period; the model forms the count by the same rule.
     - Benches cnt and cnt_long: windows ending at the wraps, the count formed the logic's way; the ripple
       holds its count two periods at 125 C.
     - STATUS_DR6
   * - DR7
     - A whole-cycle count can miss the code-choice row by two steps.
     - high
     - Count half cycles (R3-9 then asks for quarter cycles).
     - Bench cnt (the low bits); bench model row code_choice over N = 16..20 and start phases.
     - STATUS_DR7
   * - DR8
     - A 2.5 : 1 bank did not cover 4.0-5.0 GHz at every corner; the divider's slowest rate at ss.
     - high
     - Bank sized from the corners (about 3 : 1), f(63, vcal) <= 3.969 GHz and f(1, vcal) >= 5.031 GHz at every
       corner, doubled wires included; div23 and tff hold at the slowest rate at ss.
     - Bench osc at every corner, single and doubled wires (rows range_*, bank_*_guard*); bench div at both
       ends.
     - STATUS_DR8
   * - DR9
     - The CI budget did not fit the simulator's speed.
     - medium
     - Band tables in one transient; the loop's two runs; at most 200 core-minutes (issue 6) and 25 minutes a
       bench.
     - Every bench timed with ``signoff sim ... --corner ss``; one whole ``signoff run`` timed on 8 cores.
     - STATUS_DR9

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
     - STATUS_R2_1
   * - R2-2
     - A reference stop during calibration leaves a wrong band and no retry.
     - medium
     - sb_seq starts the 2 us auto_recal timeout on every entry to the wait for lock, the first included.
     - Bench logic: a 1 us reference stop inside each of the six trial windows, ending in a right code and
       lock.
     - STATUS_R2_2
   * - R2-3
     - Bias start-up tested on a supply ramp only.
     - medium
     - Bias starts from a state (sense and kick), not an edge.
     - Bench bias: pd falling on a settled vdd, twice, and the 0 V ramp (rows bias_start_pd1, bias_start_pd2,
       bias_start_ramp).
     - STATUS_R2_3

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
     - FIX_R3_1
     - Bench osc: band headroom row at every corner, doubled wires too.
     - STATUS_R3_1
   * - R3-2
     - Bandwidth leaves 7-13 MHz at lock points away from vcal (Kv/f 0.26 to 0.19 /V over the window's top;
       the pump's current sags there).
     - high
     - FIX_R3_2
     - Bench model: bandwidth and margin at each N's lock point and over the whole span of lock points;
       Icp R1 Kv/f over the span.
     - STATUS_R3_2
   * - R3-3
     - Pump mismatch breaks the static phase error untrimmed: zero-charge phase error sigma 26 ps (pfd_cp deck
       with mm = 1, 12 seeds at tt).
     - high
     - FIX_R3_3
     - A 16-seed pfd + pump mismatch run (offset at 3 sigma, sigma(dI/I)); the loop's settling run draws the
       worst seed.
     - STATUS_R3_3
   * - R3-4
     - Duty at ss uses most of its +-3% before mismatch (47.6% at 5 GHz with mm = 0).
     - medium
     - FIX_R3_4
     - Bench duty: duty of ck0..ck7 into the lanes with mm = 0, every corner (50 +- 1%).
     - STATUS_R3_4
   * - R3-5
     - The oscillator follows the supply 5.6 times as much as vctrl, and runs in power-down (3.88 GHz,
       1.03 mA with pd = 1).
     - high
     - FIX_R3_5
     - Supply sensitivity row over the span of lock points; power-down row (ring stopped, no edge on the
       lanes, supply current under 10 uA).
     - STATUS_R3_5
   * - R3-6
     - The transistor loop at ff never runs its ten periods (op fails at xbias.pdb).
     - high
     - FIX_R3_6
     - Bench loop at ff: rows lock, static_phase_error, reference_spur.
     - STATUS_R3_6
   * - R3-7
     - The range rows use an ideal bias.
     - medium
     - Bias drives vco_vi in bench osc and ring_start.
     - Bench osc, bench ring_start.
     - STATUS_R3_7
   * - R3-8
     - Floating bank plates might drift during a calibration window.
     - low
     - Kept as a row (the case did not hold at tt and ff in the reviewer's runs).
     - Bank settling row: the code stepped as the search steps it, f over a k = 16 window within 2.4 MHz of
       the settled one, every corner.
     - STATUS_R3_8
   * - R3-9
     - The code choice has no room for drift or offsets with half-cycle counts (7.8 MHz each).
     - high
     - Count quarter cycles (taps on ph0, ph2, ph4, ph6, all eight ring nodes equally loaded); bank settling
       within 2.4 MHz; vctrl within 1 mV of vcal at each window start.
     - Bench cnt: the quarter bits; bench model row code_choice.
     - STATUS_R3_9
   * - R3-10
     - The revised budgets need a stronger, flatter oscillator gain and a re-centred loop.
     - high
     - FIX_R3_10
     - Bench osc (Kv/f at vcal and over the span), bench cp (Icp over the span), bench lpf and bias (the
       switches' time constant), bench model (bandwidth).
     - STATUS_R3_10
   * - R3-11
     - Sizes for the static phase error at 3 sigma: sigma(dI/I) 14% as built.
     - high
     - FIX_R3_11
     - The pump's 16-seed mismatch run: sigma(dI/I) <= 4.2% at the default isel, recorded for the others.
     - STATUS_R3_11
   * - R3-12
     - The crossings of the corners break the pfd (reset pulse 105 ps, t_ld 432 ps slow-cold) and the gain
       budget (+22% / -21% at the passive crossings); operating points fail slow-cold.
     - high
     - FIX_R3_12
     - Each block's shortest bench at the four crossings (doc/crossings.md); the failed ones kept as rows.
     - STATUS_R3_12
   * - R3-13
     - The review table was not where the specification names it.
     - low
     - This file, with every finding's failing case, severity, fix, test and status.
     - This file.
     - fixed
