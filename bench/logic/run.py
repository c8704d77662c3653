# ----------------------------------------------------------------------------
# run: bench logic, the reset test and the bench around the model
# ----------------------------------------------------------------------------
"""Command bench `logic` (signoff/saved_band.logic.toml). Prints reset_unknown (Icarus reset test, reset.py)
and failures (bench.cpp: the Verilated sb_ctrl closed around the loop model, one line a case; and two more
cases, verilator --lint-only -Wall and a Yosys synth run of the same sources). Parameters:
tests/cases/model_tt.json (make cases) when it exists, else tests/cases/logic_review_tt.json (the review's
numbers, review_params.py). Exits non-zero when a build or a simulation fails."""
import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import reset  # noqa: E402


def params():
    for name in ("model_tt.json", "logic_review_tt.json"):
        path = os.path.join(ROOT, "tests/cases", name)
        if os.path.exists(path):
            return path
    return None


def main():
    os.chdir(ROOT)
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic")
    os.makedirs(out, exist_ok=True)
    status = 0

    # (a) reset test in Icarus
    t0 = time.time()
    os.environ["SIGNOFF_DIR"] = out
    if reset.main() != 0:
        status = 1
    print(f"reset test: {time.time() - t0:.1f} s")

    # (b) the bench around the model
    t0 = time.time()
    p = params()
    obj = os.path.join(out, "obj")
    build = subprocess.run(["make", "-s", "logic-build", f"LOGIC_OBJ={obj}"], stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
    if build.returncode != 0:
        print("logic bench: the build failed\n" + build.stdout)
        return 1
    if p is None:
        print("logic bench: no parameter file in tests/cases")
        return 1
    run = subprocess.run([os.path.join(obj, "logic_bench"), p, os.path.join(out, "bench.log")],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    failures = None
    for line in run.stdout.splitlines():
        if line.startswith("failures = "):
            failures = int(line.split("=")[1])
        elif not line.startswith("cases run:"):
            print(line)
    if run.returncode != 0 or failures is None:
        print(f"logic bench: stopped short (exit {run.returncode})")
        return 1

    # lint and synthesis of the same sources, as two more cases
    srcs = [os.path.join("rtl", m + ".sv") for m in reset.RTL]
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "sb_ctrl"] + srcs,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    ok = lint.returncode == 0 and "%Warning" not in lint.stdout
    failures += not ok
    print(f"case {'verilator --lint-only -Wall':34s} {'pass' if ok else 'FAIL'}  " +
          ("no warning" if ok else lint.stdout.strip().splitlines()[0]))
    synth = subprocess.run(["yosys", "-q", "-l", os.path.join(out, "synth.log"), "-p",
                            f"read_slang {' '.join(srcs)} --top sb_ctrl; synth -top sb_ctrl -flatten; "
                            "check -assert; stat"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    cells = [ln.split()[0] for ln in open(os.path.join(out, "synth.log"))
             if ln.strip().endswith(" cells") and ln.split()[0].isdigit()] if synth.returncode == 0 else []
    ok = synth.returncode == 0 and bool(cells)
    failures += not ok
    print(f"case {'yosys synth, check -assert':34s} {'pass' if ok else 'FAIL'}  " +
          (f"{cells[-1]} generic cells" if ok else synth.stdout.strip()[-300:]))
    n_cases = sum(ln.startswith("case ") for ln in run.stdout.splitlines()) + 2
    print(f"cases run: {n_cases}")
    print(f"failures = {failures}")
    print(f"bench around the model: {time.time() - t0:.1f} s, build included")
    return status


if __name__ == "__main__":
    sys.exit(main())
