#!/usr/bin/env python3
"""Checks the frame measurements (kp_frame_meas.ctl and frame_post.py) on ideal stand-ins.

Each case runs tests/cases/frame_meas.sp with its parameters and compares n_wrt, one_conv, bus_mid
and read_ok (for a run of the pixel alone, its code too) with what the case must give. Exits
non-zero on any difference or failed run.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frame_post  # noqa: E402

T, T0, N_INT, BASE, C = 200e-9, 300e-9, 20, 1000, 1020
TCONV = T0 + (20 + N_INT) * T
TEDGE = TCONV + (C - BASE + 1) * T
MID = TCONV + (C - BASE) * T + 50e-9
CASES = {
    "one pulse": ({"t_wrt": MID}, {"n_wrt": 1, "one_conv": 1, "bus_mid": 0, "read_ok": 1}),
    "second pulse": ({"t_wrt": MID, "t_second": MID + 5 * T},
                     {"n_wrt": 2, "one_conv": 0, "read_ok": 0}),
    "straddle, old code": ({"t_wrt": TEDGE - 31e-9},
                           {"n_wrt": 1, "one_conv": 1, "bus_mid": 1, "read_ok": 1}),
    "straddle, new code": ({"t_wrt": TEDGE - 31e-9, "c_out": C + 1},
                           {"n_wrt": 1, "one_conv": 1, "bus_mid": 1, "read_ok": 1}),
    "straddle, two codes off": ({"t_wrt": TEDGE - 31e-9, "c_out": C + 2},
                                {"bus_mid": 1, "read_ok": 0}),
    "settled, neighbour word": ({"t_wrt": MID, "c_out": C + 1}, {"bus_mid": 0, "read_ok": 0}),
    "pulse in force": ({"t_wrt": TCONV + 64 * T + 50e-9, "c_bus": 1063, "c_out": 1063},
                       {"n_wrt": 1, "one_conv": 0, "one_force": 1, "read_ok": 0}),
    "pixel alone": ({"t_wrt": MID, "c_out": C + 3, "column": 0},
                    {"n_wrt": 1, "one_conv": 1, "code": C, "read_ok": 0}),
}


def inline(path):
    out = []
    for line in open(os.path.join(ROOT, path)):
        m = re.match(r"^\.include\s+(benches/\S+|tests/\S+)\s*$", line)
        out.append(inline(m.group(1)) if m else line)
    return "".join(out)


def main():
    failures = 0
    deck = inline("tests/cases/frame_meas.sp")
    for name, (params, want) in CASES.items():
        d = os.path.join(ROOT, "build", "tests", "frame_meas", name.replace(" ", "_").replace(",", ""))
        os.makedirs(d, exist_ok=True)
        meta = os.path.join(d, "frame_meta.dat")
        if os.path.exists(meta):
            os.remove(meta)
        text = deck
        for k, v in params.items():
            text, n = re.subn(rf"^\.param {k} = .*$", f".param {k} = {v:.6e}" if isinstance(v, float)
                              else f".param {k} = {v}", text, flags=re.M)
            if n != 1:
                sys.exit(f"frame_meas_test: no parameter {k}")
        with open(os.path.join(d, "case.sp"), "w") as f:
            f.write(text)
        with open(os.path.join(d, "case.log"), "w") as log:
            rc = subprocess.run(["ngspice", "-b", "case.sp"], cwd=d, stdout=log,
                                stderr=subprocess.STDOUT).returncode
        if rc != 0 or not os.path.exists(meta):
            print(f"FAIL {name}: ngspice run failed ({d}/case.log)")
            failures += 1
            continue
        got = frame_post.frame_figures(frame_post.read_meta(meta), ROOT)[0]
        bad = {k: (got[k], v) for k, v in want.items() if got[k] != v}
        print(("FAIL " if bad else "ok   ") + name + "".join(f"  {k}={g} (want {w})" for k, (g, w) in bad.items()))
        failures += bool(bad)
    print(f"frame_meas_test: {failures} of {len(CASES)} cases failed")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
