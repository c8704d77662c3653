#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring.py: command bench ring, the mismatch run of saved-band
# ----------------------------------------------------------------------------
# Run by signoff, which sets $SIGNOFF_HEADER (models, temperature, vdd and the corner's .params, wirex among
# them), $SIGNOFF_NETLIST (the leaves), $SIGNOFF_DIR (this run's folder) and SIGNOFF_CORNER, _VDD, _TEMP,
# _RSCALE, _CSCALE, _WIREX. Every deck it writes includes the header and the netlist by path, and spice/ring.sp
# by path. The runs and their figures: bench/sb/ring.py; a log of them in ring.log in the run folder.
#
#   python3 bench/ring.py [--jobs 1]     ngspice runs two at a time (--jobs 1: one, beside another run)
# printed:
#   code, vctrl_v, f_nom_ghz      the band nearest 5.0 GHz at vcal, the vctrl of 5.0 GHz in it, and f there
#                                 with no mismatch
#   seeds                         the seeds run: 1..48, 1..16 with doubled wires
#   f_nom_seed_min_ghz, _max_ghz  the seeds' least and largest f at the nominal code and vctrl
#   code_seed_min, _max, vctrl_seed_min_v, _max_v
#                                 the codes and vctrl at which the seeds run at 5.0 GHz
#   f_seed_min_ghz, _max_ghz      the seeds' least and largest f there (5.0 GHz within 10 MHz)
#   spacing_err_ps                mean + 3 sigma over the seeds of the largest |spacing - T/8| of the eight
#                                 adjacent rising-edge spacings ck0 -> ck1 -> ... -> ck7 -> ck0, 8 cycles
#   duty_min_pct, duty_max_pct    mean - 3 sigma of the lowest, mean + 3 sigma of the highest duty of ck0..ck7
import sys

from sb.bench import Bench, BenchError, fail


def main(argv):
    usage = f"usage: ring.py [--jobs 1|2], not {' '.join(argv)}"
    jobs = 2
    if argv:
        if len(argv) != 2 or argv[0] != "--jobs" or argv[1] not in ("1", "2"):
            fail(usage, "ring.py")
        jobs = int(argv[1])
    try:
        from sb.ring import Ring
        Ring(Bench("ring"), jobs).run()
    except BenchError as error:
        fail(str(error), "ring.py")


if __name__ == "__main__":
    main(sys.argv[1:])
