# saved-band: review table

Each finding of the design review of the plan (DR1..DR9) and of the second review of the plan (R2-1..R2-3), with
the test or run that checks it, its status, and the figure with the run that made it. A run is named as
`bench@corner` (a `signoff sim` run of that bench at that corner) or `deck@corner` (`tools/hand`).

Status words: **met** (the test ran and the figure is within its budget), **missed** (ran, outside the budget; the
row is on `signoff/pending`), **open** (the test needs a part that is not built yet; on `signoff/pending`),
**fixed** (the case held for the plan and the design now meets it), **already handled** (the part was built
with the case's test from the start), **recorded** (a figure with no gate, written down).

## First review (DR1..DR9)

| DR | finding | test or run | status | figure (run) |
|---|---|---|---|---|
| DR1 | the lock window saw only a lagging fb | bench pfd: fb - ref swept over +-1 ns, upl and dnl read on both sides (row pfd_dr1_readings) | met | 0 wrong readings at tt, ss, ff (CI run of 2026-12-20) |
| DR1 | | logic bench: faster neighbouring band, N changed while locked | open | the logic is not built |
| DR2 | reference loss on a racing edge, undone on a stopped clock | model around the logic: 1 us losses at four phases, N = 16 and 20, ss and ff | open | the model and logic are not built |
| DR3 | calibration counted before vctrl reached vcal | bench bias_lpf: bias + lpf from a 0 V supply ramp, cal = 1 from reset, \|vctrl - vcal\| at the six trial windows' starts (92 to 452 ns), <= 2 mV (row dr3_vctrl_at_windows) | met | worst 0.9 nV tt, 0.16 uV ss, 0.3 nV ff (CI run of 2026-12-20) |
| DR4 | a target outside the bank had no safe end | logic bench N = 15, 21, 31, k = 0; model with shifted band table | open | the logic and model are not built |
| DR5 | bandwidth and margin failed at the R and C corners | bench cp prints Icp x R1 (row icp_r1, +-20% of tt), bench osc prints Kv/f at vcal -+ 50 mV on codes 1, 11, ..., 62 (rows vco_gain_low/high) | met | Icp R1 1.068 / 1.033 / 1.117 V and Kv/f 0.265-0.270 / 0.248-0.252 / 0.282-0.289 /V at tt / ss / ff: the product is -10% at ss and +13% at ff against tt (CI run of 2026-12-20) |
| DR5 | | model's bandwidth and margin rows at ss and ff, N = 16 and 20 | open | the model is not built |
| DR6 | the logic counted the ripple's wrong edge | benches cnt (windows of 7, 8.5, 16, 15.5 and 7.3 cycles) and cnt_long (319.5 cycles), count formed the logic's way from cnt_clk edges and the bits (rows cnt_count, cnt_count_319, cnt_hold) | met | largest error 0.6 half cycle (the window at an arbitrary phase), 0 for the 319.5-cycle window, bits still right 8 ns after stop, at tt, ss, ff (CI run of 2026-12-20) |
| DR7 | a whole-cycle count can miss by two steps | bench cnt: the half bit qh against 2L mod 2 (row cnt_half_bit), also at 11.5 GHz (row cnt_half_bit_fast) | met | 0 wrong half bits at tt, ss, ff (CI run of 2026-12-20) |
| DR7 | | model's code_choice over N = 16..20 and start phases | open | the model is not built |
| DR8 | a 2.5 : 1 bank did not cover 4.0-5.0 GHz at every corner | bench osc at every corner with single and doubled wires (rows range_*, bank_*_guard*); bench div at 1.3 GHz (below f(63, vctrl = 0) at ss, doubled wires, about 1.33 GHz) and at 1.2 x f(1, vctrl = vdd) (14.5 GHz at ff) | met | least guards: f(63, vcal) 172 MHz under 3.969 GHz at ff; f(1, vcal) 465 MHz over 5.031 GHz at ss with doubled wires; divider right at both ends at every corner (CI run of 2026-12-20) |
| DR9 | the CI budget did not fit the simulator | every bench timed with `signoff sim ... --corner ss` (`make times`, table below); one whole `signoff run` on 8 cores (CI) | recorded | whole `signoff run`: 29 min wall, 127 core-minutes on 8 cores (CI run of 2026-12-20; the plan: at most 240 core-minutes); bench loop 28 to 29 min a corner against the plan's 25; div and cnt_long over the plan's 1 min a block deck (table below) |

## Second review (R2-1..R2-3)

| case | finding | test or run | status | figure (run) |
|---|---|---|---|---|
| R2-1 | a weak latch lets the ring hold a static common-mode state | bench ring_start: both alternating common-mode states and the DC point, vctrl 0 and vdd, codes 0 and 63 (rows ring_start_cm, ring_start_swing); the latch is half the main pair (a quarter and three eighths held the state at ss) | fixed | 12 of 12 cases oscillate at tt, ss, ff, least swing 0.98 vdd (CI run of 2026-12-20) |
| R2-2 | a reference stop during calibration leaves a wrong band, no retry | sb_seq starts the 2 us auto_recal timeout on every entry to the wait for lock; logic bench case | open | the logic is not built |
| R2-3 | bias start-up tested on a supply ramp only | bench bias: pd falling on a settled vdd from the zero-current state, twice, and the 0 V ramp (rows bias_start_pd1, bias_start_pd2, bias_start_ramp) | already handled | 4.7 / 5.3 / 3.6 ns from pd falling, both times; 12.1 / 15.6 / 10.5 ns from the ramp, at tt / ss / ff (CI run of 2026-12-20) |

## Bench times at ss (DR9)

Each bench alone through `make times` (`signoff sim signoff/saved_band.toml BENCH --corner ss`, one after another,
on the 8-core machine while other work ran on it), 2026-12-20. A bench with `at` rows runs those points too (osc:
single and doubled wires side by side). The plan's figures (architecture, CI budget) are in the last column.

| bench | wall time at ss | plan |
|---|---|---|
| osc (wirex 1 and 2, side by side) | 257 s | about 5 min a corner |
| ring_start | 79 s | - |
| bias | 13 s | block decks <= 1 min |
| bias_lpf | 12 s | <= 1 min |
| pfd | 37 s | <= 1 min |
| cp | 21 s | <= 1 min |
| lpf | 1 s | <= 1 min |
| pfd_cp | 30 s | <= 1 min |
| div | 97 s | <= 1 min (missed: three runs at 1.3, 14.5 and 5 GHz with 50 steps a cycle) |
| cnt | 61 s | <= 1 min (at the limit) |
| cnt_long | 130 s | <= 1 min (missed: 319.5 cycles at 4 ps steps) |
| loop | 1668 s in the CI run (tt: 1728 s), with the machine fully loaded; the ten transistor periods alone 1005 s at ss | about 25 min a corner (missed by about 3 min under load) |
