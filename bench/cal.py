#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal.py: command bench cal, the band calibration on transistors
# ----------------------------------------------------------------------------
# Run by signoff (bench/cal/cal.toml, make cal-corners), which sets $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
# SIGNOFF_CORNER, _VDD, _TEMP, _RSCALE, _CSCALE, _WIREX. The runs and their figures: bench/sb/cal.py.
#
#   python3 bench/cal.py [--jobs 1] [--tmax-ps T]   --jobs 1: one ngspice process at a time (default two);
#                                                  --tmax-ps: the search run's largest step (default 2 ps)
import sys

from sb.bench import Bench, BenchError, fail


def main(argv):
    usage = f"usage: cal.py [--jobs 1|2] [--tmax-ps T], not {' '.join(argv)}"
    opts = {"--jobs": "2", "--tmax-ps": "2"}
    args = list(argv)
    while args:
        key = args.pop(0)
        if key not in opts or not args:
            fail(usage, "cal.py")
        opts[key] = args.pop(0)
    try:
        jobs = int(opts["--jobs"])
        tmax = float(opts["--tmax-ps"]) * 1e-12
    except ValueError:
        fail(usage, "cal.py")
    if jobs not in (1, 2) or not 0.1e-12 <= tmax <= 4e-12:
        fail(usage, "cal.py")
    try:
        from sb import cal
        cal.cal(Bench("cal"), jobs, tmax)
    except BenchError as error:
        fail(str(error), "cal.py")


if __name__ == "__main__":
    main(sys.argv[1:])
