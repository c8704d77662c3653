# ----------------------------------------------------------------------------
# reset: Icarus reset test of sb_ctrl, unknown bits after reset
# ----------------------------------------------------------------------------
"""Runs reset_tb.sv in Icarus and counts the X or Z bits of every variable of the four sb_ctrl copies
(outputs, state and nets, walked from the dump's own list) at each checkpoint: clocks running through
reset, clocks never running, all clocks starting after the release, and the reference running with fb_clk and
cnt_clk starting after it."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = ["sb_sync2", "sb_rstsync", "sb_wraps", "sb_refwd", "sb_regs", "sb_lockdet", "sb_refloss", "sb_cal", "sb_seq",
       "sb_ctrl"]
COPIES = ["dut_run", "dut_stop", "dut_late", "dut_mix"]
CHECKS = ["in reset", "after release", "clocks started"]


def run(out_dir):
    os.makedirs(out_dir, exist_ok=True)
    vcd = os.path.join(out_dir, "reset.vcd")
    vvp = os.path.join(out_dir, "reset.vvp")
    if os.path.exists(vcd):
        os.remove(vcd)
    srcs = [os.path.join(ROOT, "bench/logic/reset_tb.sv")] + [os.path.join(ROOT, "rtl", m + ".sv") for m in RTL]
    subprocess.run(["iverilog", "-g2012", f'-DVCD="{vcd}"', "-o", vvp, "-s", "reset_tb"] + srcs, check=True,
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    sim = subprocess.run(["vvp", "-n", vvp], check=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    if "reset_tb done" not in sim.stdout:
        raise RuntimeError("reset_tb stopped short:\n" + sim.stdout)
    return vcd


def parse(vcd):
    """variables {id: [(copy, path, width)]}, parameters left out, and the values at each timestamp after the first"""
    ids, scope, dumps = {}, [], []
    with open(vcd) as f:
        lines = iter(f.read().split("\n"))
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0] == "$scope":
            scope.append(w[2])
        elif w[0] == "$upscope":
            scope.pop()
        elif w[0] == "$var":
            kind, width, code, name = w[1], int(w[2]), w[3], w[4]
            if kind != "parameter" and len(scope) >= 2 and scope[1] in COPIES:
                ids.setdefault(code, []).append((scope[1], ".".join(scope[1:] + [name]), width))
        elif w[0] == "$enddefinitions":
            break
    # values only from the $dumpall sections (a $dumpoff section lists every variable as x)
    values, section = None, None
    for line in lines:
        s = line.strip()
        if not s:
            continue
        if s.startswith("$"):
            if s == "$end":
                section = None
            else:
                section = s.split()[0]
                if section == "$dumpall":
                    values = {}
                    dumps.append(values)
            continue
        if s.startswith("#") or section != "$dumpall":
            continue
        if s[0] in "01xzXZ":
            values[s[1:]] = s[0]
        elif s[0] in "bB":
            bits, code = s[1:].split()
            values[code] = bits
    return ids, dumps


def main():
    out_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic")
    try:
        ids, dumps = parse(run(out_dir))
    except (subprocess.CalledProcessError, RuntimeError, OSError) as e:
        print(f"reset: the simulation failed: {e}")
        return 1
    if not ids or len(dumps) != len(CHECKS):
        print(f"reset: no list of variables or missing checkpoints ({len(ids)} ids, {len(dumps)} dumps)")
        return 1
    unknown, checked = 0, 0
    for name, values in zip(CHECKS, dumps):
        for code, vars_ in ids.items():
            if code not in values:
                print(f"reset: {vars_[0][1]} missing at checkpoint '{name}'")
                return 1
            v = values[code]
            bad = sum(ch in "xzXZ" for ch in v)
            for copy, path, width in vars_:
                checked += width
                if bad:
                    unknown += width if len(v) < width else bad
                    print(f"unknown at '{name}': {path} = {v}")
    print(f"reset: {len(ids)} variables of copies {', '.join(COPIES)}, {checked} bits over "
          f"checkpoints {', '.join(CHECKS)}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
