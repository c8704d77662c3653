# saved-band: review table

Each finding of the design review of the plan (DR1..DR9) and of the second review of the plan (R2-1..R2-3), with
the test or run that checks it, its status, and the figure with the run that made it. A run is named as
`bench@corner` (a `signoff sim` run of that bench at that corner) or `deck@corner` (`tools/hand`).

Status words: **met** (the test ran and the figure is within its budget), **missed** (ran, outside the budget; the
row is on `signoff/pending`), **open** (the test needs a part that is not built yet; on `signoff/pending`).

## First review (DR1..DR9)

| DR | finding | test or run | status | figure (run) |
|---|---|---|---|---|
| DR1 | the lock window saw only a lagging fb | pfd deck: fb - ref swept over +-1 ns, upl and dnl on both sides | | |
| DR1 | | logic bench: faster neighbouring band, N changed while locked | open | the logic is not built |
| DR2 | reference loss on a racing edge, undone on a stopped clock | model around the logic: 1 us losses at four phases, N = 16 and 20, ss and ff | open | the model and logic are not built |
| DR3 | calibration counted before vctrl reached vcal | bias + lpf from a 0 V supply ramp: \|vctrl - vcal\| at each trial window's start, <= 2 mV | | |
| DR4 | a target outside the bank had no safe end | logic bench N = 15, 21, 31, k = 0; model with shifted band table | open | the logic and model are not built |
| DR5 | bandwidth and margin failed at the R and C corners | cp prints Icp x R1, osc prints Kv/f: product within +-20% of tt | | |
| DR5 | | model's bandwidth and margin rows at ss and ff, N = 16 and 20 | open | the model is not built |
| DR6 | the logic counted the ripple's wrong edge | cnt deck: windows ending at counts 7, 8, 15, 16, 319 at each corner | | |
| DR7 | a whole-cycle count can miss by two steps | cnt deck shows the half bit | | |
| DR7 | | model's code_choice over N = 16..20 and start phases | open | the model is not built |
| DR8 | a 2.5 : 1 bank did not cover 4.0-5.0 GHz at every corner | osc at ss with doubled wires and at ff; div at ss slowest and ff 1.2 x fastest | | |
| DR9 | the CI budget did not fit the simulator | every bench timed with `signoff sim ... --corner ss`; one whole `signoff run` on 8 cores | | |

## Second review (R2-1..R2-3)

| case | finding | test or run | status | figure (run) |
|---|---|---|---|---|
| R2-1 | a weak latch lets the ring hold a static common-mode state | ring start deck: both alternating common-mode states, vctrl at 0 and vdd, end bands, every corner | | |
| R2-2 | a reference stop during calibration leaves a wrong band, no retry | sb_seq starts the 2 us auto_recal timeout on every entry to the wait for lock; logic bench case | open | the logic is not built |
| R2-3 | bias start-up tested on a supply ramp only | bias deck: pd falling on a settled vdd, twice, every corner, within 50 ns | | |

## Bench times at ss (DR9)

| bench | wall time at ss | run |
|---|---|---|
