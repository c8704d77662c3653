# ----------------------------------------------------------------------------
# run: bench logic, the reset test and the bench around the model
# ----------------------------------------------------------------------------
"""Command bench `logic` (signoff/saved_band.logic.toml). Prints reset_unknown (Icarus reset test, reset.py)
and failures (bench.cpp: the Verilated sb_ctrl closed around the loop model, one line a case). Parameters:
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
    sys.stdout.write(run.stdout)
    if run.returncode != 0 or "failures = " not in run.stdout:
        print(f"logic bench: stopped short (exit {run.returncode})")
        status = 1
    print(f"bench around the model: {time.time() - t0:.1f} s, build included")
    return status


if __name__ == "__main__":
    sys.exit(main())
