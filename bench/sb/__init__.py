# ----------------------------------------------------------------------------
# sb: measurement code of the command benches loop, model and ring
# ----------------------------------------------------------------------------
# params    the loop's operating point and the shared run timing
# bench     environment, decks, ngspice runs, the run log
# measure   edges, frequency, phase error, spur, power, counts
# circuit   sources and the ring circuit as deck text
# blocks    ring runs: cal, fit, the divider's delay
# runs      the loop runs: settle (a) and tran (b)
# figures   bench loop: the runs in order and its printed rows
# model     bench model: the blocks' parameters and the loop model's rows
# ring      bench ring: the mismatch run at 5.0 GHz
# noise     bench model: the jitter budget's runs (ISF, .noise)
# common    bench model: what its block runs and noise runs share (a log's echoed values, the op retry, the pool, sbmodel's figures)
