#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: command benches loop and model of saved-band
# ----------------------------------------------------------------------------
# Run by signoff, which sets $SIGNOFF_HEADER (models, temperature, vdd and the corner's .params),
# $SIGNOFF_NETLIST (the twelve leaves), $SIGNOFF_DIR (this run's folder) and SIGNOFF_CORNER, _VDD, _TEMP,
# _RSCALE, _CSCALE, _WIREX. Every deck it writes includes the header and the netlist by path, and the parents
# (ring, divider, ripple, saved_band) from spice/ by path. The runs and their figures: bench/sb/.
#
#   python3 bench/loop.py [loop]     bench loop: cal, fit, mm, run (a) (step and seed runs), tran (b) at N = 20
#   python3 bench/loop.py loop --full   also the whole closed loop on transistors from a 100 ps error, as long
#                                    as the settling run (the run that the two stand in for; hours: not CI)
#   python3 bench/loop.py model [--jobs 1]   bench model: the blocks' parameters for the loop model, and its
#                                    rows; ngspice runs two at a time (--jobs 1: one, by hand beside another run)
import sys

from sb.bench import Bench, BenchError, fail


def main(argv):
    usage = f"usage: loop.py [loop [--full] | model [--jobs 1]], not {' '.join(argv)}"
    jobs = 2
    if "--jobs" in argv:
        k = argv.index("--jobs")
        if k + 1 >= len(argv) or argv[k + 1] not in ("1", "2"):
            fail(usage)
        jobs = int(argv[k + 1])
        argv = argv[:k] + argv[k + 2:]
    args = [a for a in argv if not a.startswith("--")]
    flags = [a for a in argv if a.startswith("--")]
    which = args[0] if args else "loop"
    if which not in ("loop", "model") or len(args) > 1 or any(f != "--full" for f in flags) \
            or (which == "model" and flags) or (which == "loop" and jobs != 2):
        fail(usage)
    try:
        b = Bench(which)
        if which == "loop":
            from sb import figures
            figures.loop(b, full="--full" in flags)
        else:
            from sb import model
            model.model(b, jobs)
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main(sys.argv[1:])
