# ----------------------------------------------------------------------------
# params: the loop's operating point and shared run timing
# ----------------------------------------------------------------------------

# the loop (architecture.md, "Loop budget")
N = 20                   # N = 16 + p: the top of the range, 5.0 GHz
P = N - 16               # p[3:0] = 4
FREF = 250e6
TREF = 1 / FREF
FTARGET = N * FREF       # 5.0 GHz
ISEL = (1, 0)            # (isel0, isel1): Icp = 25 uA x (1 + 2 isel1 + isel0) = 50 uA
LANE_C = 8e-15           # four lanes' 2 fF clock inputs on each phase (the bench's load)
EDGE_K = 100             # ref (and the fitted fb) = vdd/2 (1 + tanh(EDGE_K sin(2 pi f_ref t))): 14 ps 10-90% edges

# ring runs
T_START = 1.5e-9         # time at the first level (the ring starts from the op within 0.3 ns)
T_LEVEL = 1.0e-9         # time at each further level (code or vctrl)
T_MEAS = 0.7e-9          # f is taken from the rising edges of ck0..ck7 over the last T_MEAS of a level
T_RAMP = 20e-12          # a code, vctrl or reset step takes 20 ps (10-90%), a tanh
T_DIV_RELEASE = 0.6e-9   # fit/tran: the divider is released once the ring runs (it starts within 0.3 ns)
TMAX_RING = 2e-12        # largest step with the transistor ring running: bench osc's and bench model's (1 ps moved f by 0.05 % at tt)
TMAX_LOOP = 3e-12        # bench loop's ring runs (cal, fit, run (b)) below RING_VDD of supply (tt, ss), as bench osc's
RING_VDD = 0.72          # at or above it (ff) TMAX_RING: 3 ps stopped the ring there (doc/failures.md, CI budget)


def tmax_loop(vdd):
    """Bench loop's largest step with the transistor ring running, by the supply: fit and run (b) take the same."""
    return TMAX_LOOP if vdd < RING_VDD else TMAX_RING


# bench model
JITTER_CORNERS = ("ss",)  # its jitter budget's noise runs: the corners of the locked rows jitter and jitter_stretch
                          # (elsewhere `--at jitter=1` asks for them: make jitter-budget)
