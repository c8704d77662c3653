#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_by_bench: a whole run's CPU, bench by bench
# ----------------------------------------------------------------------------
# Usage:
#   tools/cpu_by_bench.py watch ROOT OUT.csv     sample every process whose working folder (or, for a command
#                                                bench's children, $SIGNOFF_DIR) lies under ROOT once a
#                                                second until ROOT/.ci-done exists or it gets SIGTERM;
#                                                one row a process: pid, start tick, cwd, command, user and system
#                                                seconds at its last sample
#   tools/cpu_by_bench.py sum OUT.csv            core-minutes by bench and check (spec, faults, other), summed
#                                                over the processes whose folder names .../spec/BENCH/RUN or .../faults/NAME/...
#
# A process's CPU is read at its last sample, so a process loses at most the last second of its CPU, and one that
# lives under a second may be missed: the sum is a lower bound, which the whole run's /usr/bin/time bounds above.
import csv
import os
import re
import signal
import sys
import time
from collections import defaultdict

TICK = os.sysconf("SC_CLK_TCK")
RUN_DIR = re.compile(r"/(spec|faults)/([^/]+)(?:/([^/]+))?")


def sample(root):
    """pid -> (start tick, cwd, command, user s, system s) for every process whose cwd lies under root."""
    seen = {}
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
            with open(f"/proc/{pid}/environ", "rb") as f:
                env = dict(v.split(b"=", 1) for v in f.read().split(b"\0") if b"=" in v)
            where = env.get(b"SIGNOFF_DIR", b"").decode(errors="replace")
            # a command bench's children (the flow's tools) may run elsewhere: its SIGNOFF_DIR names the run
            if not where.startswith(root):
                where = cwd
            if not where.startswith(root):
                continue
            with open(f"/proc/{pid}/stat") as f:
                stat = f.read()
            with open(f"/proc/{pid}/cmdline", "rb") as f:
                cmd = f.read().replace(b"\0", b" ").decode(errors="replace").strip()[:200]
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
        seen[(int(pid), start)] = (where, cmd, utime / TICK, stime / TICK)
    return seen


def watch(root, out):
    root = os.path.abspath(root)
    last = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    while not stop and not os.path.exists(os.path.join(root, ".ci-done")):
        last.update(sample(root))
        time.sleep(1.0)
    last.update(sample(root))
    with open(out, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["pid", "start_tick", "cwd", "cmd", "user_s", "sys_s"])
        for (pid, start), (cwd, cmd, u, s) in sorted(last.items()):
            w.writerow([pid, start, cwd, cmd, f"{u:.2f}", f"{s:.2f}"])


def summary(path):
    by = defaultdict(float)
    runs = defaultdict(set)
    with open(path) as f:
        for row in csv.DictReader(f):
            cpu = float(row["user_s"]) + float(row["sys_s"])
            m = RUN_DIR.search(row["cwd"])
            if m:
                key = (m.group(1), m.group(2))
                runs[key].add(m.group(3) or "")
            else:
                key = ("other", os.path.basename(row["cwd"]) or "/")
            by[key] += cpu
    total = sum(by.values())
    print(f"{'check':8} {'bench':24} {'runs':>4} {'core-min':>9}")
    for key in sorted(by, key=lambda k: -by[k]):
        print(f"{key[0]:8} {key[1]:24} {len(runs.get(key, ())):4d} {by[key] / 60:9.2f}")
    print(f"{'all':8} {'':24} {'':4} {total / 60:9.2f}")


def main(argv):
    if len(argv) == 3 and argv[0] == "watch":
        watch(argv[1], argv[2])
    elif len(argv) == 2 and argv[0] == "sum":
        summary(argv[1])
    else:
        sys.exit("usage: cpu_by_bench.py watch ROOT OUT.csv | sum OUT.csv")


if __name__ == "__main__":
    main(sys.argv[1:])
