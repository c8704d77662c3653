# ----------------------------------------------------------------------------
# bench: environment, decks, ngspice runs and the run log
# ----------------------------------------------------------------------------
import os
import re
import collections
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(os.path.abspath(os.path.dirname(__file__))).parent.parent
PARENTS = ["ring", "divider", "ripple", "saved_band"]  # parents only instantiate; the leaves come from the netlist


NGSPICE_AT_ONCE = 3      # a bench's ngspice processes at most, whatever its threads ask


class BenchError(Exception):
    pass


class Slots:
    """At most n runs at once, taken in the order asked (a run that ends and asks again queues behind the others)."""

    def __init__(self, n):
        self.free, self.queue, self.cond = n, collections.deque(), threading.Condition()

    def __enter__(self):
        with self.cond:
            me = object()
            self.queue.append(me)
            while self.queue[0] is not me or self.free == 0:
                self.cond.wait()
            self.queue.popleft()
            self.free -= 1
            self.cond.notify_all()

    def __exit__(self, *exc):
        with self.cond:
            self.free += 1
            self.cond.notify_all()


def signoff_paths(name):
    """A command bench's header, netlist and run folder (made) from signoff's environment; None, with the reason on
    stderr, when one of them is not set."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print(f"{name}: {', '.join(missing)} not set: run through `signoff sim`", file=sys.stderr)
        return None
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(), folder


def fail(message, script="loop.py"):
    print(f"{script}: {message}", file=sys.stderr)
    sys.exit(1)


class Bench:
    """One bench run at one corner: signoff's environment, the run folder and its log."""

    def __init__(self, name="loop"):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [n for n in need if not os.environ.get(n)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run me through `signoff sim signoff/saved_band.toml {name}`")
        self.name = name
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = os.environ.get("SIGNOFF_TEMP")
        self.rscale = os.environ.get("SIGNOFF_RSCALE")
        self.cscale = os.environ.get("SIGNOFF_CSCALE")
        self.wirex = os.environ.get("SIGNOFF_WIREX")
        self.dir.mkdir(parents=True, exist_ok=True)
        self.log = open(self.dir / f"{name}.log", "w")
        self.cpu = {}            # each ngspice run's user + system CPU (s), by run name
        self.slots = Slots(NGSPICE_AT_ONCE)
        for parent in PARENTS:
            if not (ROOT / "spice" / f"{parent}.sp").is_file():
                raise BenchError(f"spice/{parent}.sp is missing")

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def figure(self, name, value, run, fmt="{:.4g}"):
        self.note(f"figure {name} = {fmt.format(value)}   (run {run})")
        print(f"{name} = {fmt.format(value)}", flush=True)

    # decks
    def deck(self, title, body, control):
        """A deck: the header and the netlist by path, the parents from spice/ by path, a body and a .control."""
        parents = "\n".join(f'.include "{ROOT / "spice" / (p + ".sp")}"' for p in PARENTS)
        return (f"* saved-band bench {self.name}, {title}, at {self.corner}\n"
                f'.include "{self.header}"\n'
                f".param mm=0\n"
                f'.include "{self.netlist}"\n'
                f"{parents}\n"
                f"{body}\n"
                f".control\nset num_threads=1\n{control}\n.endc\n.end\n")

    def run(self, name, text, stop, minutes=40):
        """Run one deck in $SIGNOFF_DIR; check that ngspice finished without error and reached its stop time
        (stop None: the time the deck echoes as tneed_s; stop 0: a deck with no transient)."""
        deck = self.dir / f"{name}.sp"
        logf = self.dir / f"{name}.log"
        deck.write_text(text)
        timef = self.dir / f"{name}.time"
        with self.slots:
            return self._run(name, deck, logf, timef, stop, minutes)

    def _run(self, name, deck, logf, timef, stop, minutes):
        start = time.time()
        # /usr/bin/time writes the run's user and system CPU (s) to NAME.time
        with open(logf, "w") as out:
            done = subprocess.Popen(["/usr/bin/time", "-f", "%U %S %e", "-o", timef.name, "ngspice", "-b", deck.name],
                                    cwd=self.dir, stdout=out, stderr=subprocess.STDOUT)
            try:
                done.wait(timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                stop_run(done)
                raise BenchError(f"run {name} took more than {minutes} minutes; see {logf}")
        seconds = time.time() - start
        self.cpu[name] = read_cpu(timef)
        log = logf.read_text(errors="replace")
        check_log(name, log, done.returncode, logf)
        if stop == 0:
            # no transient: the deck's last line echoes analyses_done = 1
            if not re.search(r"^analyses_done = 1", log, re.M):
                raise BenchError(f"run {name} did not reach its last analysis; see {logf}")
            self.note(f"run {name}: {deck.name}, no transient, {seconds:.1f} s wall, {self.cpu[name]:.1f} s CPU; "
                      f"log {logf.name}")
            return seconds
        m = re.findall(r"^tend_s = (\S+)", log, re.M)
        if not m:
            raise BenchError(f"run {name} printed no end time; see {logf}")
        tend = float(m[-1])
        if stop is None:
            need = re.findall(r"^tneed_s = (\S+)", log, re.M)
            if not need:
                raise BenchError(f"run {name} printed no stop time; see {logf}")
            stop = float(need[-1])
        if tend < stop * 0.999:
            raise BenchError(f"run {name} stopped at {tend * 1e9:.3f} ns, short of its {stop * 1e9:.3f} ns; see {logf}")
        self.note(f"run {name}: {deck.name}, {stop * 1e9:.2f} ns simulated in {seconds:.1f} s wall, "
                  f"{self.cpu[name]:.1f} s CPU; log {logf.name}")
        return seconds

    @staticmethod
    def control(stop, tmax, vectors, datafile, tstep=None):
        tstep = tstep or tmax / 2
        return (f"tran {tstep:.4g} {stop:.6g} 0 {tmax:.4g}\n"
                f"let tend = time[length(time)-1]\n"
                f"echo tend_s = $&tend\n"
                f"set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                f"wrdata {datafile} {' '.join(vectors)}")

    def data(self, name):
        return read_data(self.dir / name)


# ngspice's log: errors that fail a run
BAD_LINE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                      r"no such vector|undefined parameter|unable to open|too (few|many) parameters", re.I)


def check_log(name, log, returncode, logf="the log"):
    bad = [line.strip() for line in log.splitlines() if BAD_LINE.search(line)]
    if returncode != 0 or bad:
        raise BenchError(f"run {name} failed (exit {returncode}): {'; '.join(bad[:3]) or 'see the log'}; see {logf}")


def stop_run(proc):
    """End a timed-out run: /usr/bin/time's child (ngspice) first, by its id, then time itself."""
    try:
        kids = Path(f"/proc/{proc.pid}/task/{proc.pid}/children").read_text().split()
    except OSError:
        kids = []
    for pid in kids:
        try:
            os.kill(int(pid), 9)
        except (OSError, ValueError):
            pass
    proc.kill()
    proc.wait()


def read_cpu(path):
    """User + system CPU (s) from /usr/bin/time -f '%U %S %e' (its last line); nan when it is missing."""
    try:
        parts = Path(path).read_text().split("\n")
        last = [l for l in parts if l.strip()][-1].split()
        return float(last[0]) + float(last[1])
    except (OSError, IndexError, ValueError):
        return float("nan")


def read_data(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then columns."""
    with open(path) as f:
        names = f.readline().split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if not names or values.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names and {values.shape[1]} columns")
    return {n: values[:, i] for i, n in enumerate(names)}
