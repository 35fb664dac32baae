#!/usr/bin/env python3
"""The model bench's arithmetic (benches/model_meas.py) on cases of known answer, and the model
itself in Icarus on a good, a missing, a garbled and an incomplete parameter file."""
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_meas as mm  # noqa: E402

WORK = os.path.join(ROOT, "build", "tests", "model_meas")


def known_transfer(widths, first, last, step=0.001):
    """Samples (input, code) of a converter whose code k spans widths.get(k, 1) LSB."""
    levels, x = {}, float(first)
    for k in range(first, last + 1):
        levels[k] = x
        x += widths.get(k, 1.0)
    xs, codes = [], []
    x = levels[first] - 0.5
    top = levels[last] + 0.5
    k = first - 1
    while x < top:
        while k + 1 <= last and levels[k + 1] <= x:
            k += 1
        xs.append(x)
        codes.append(k)
        x += step
    return levels, xs, codes


def exact_linearity(levels, first, last):
    step = (levels[last] - levels[first]) / (last - first)
    inl = [(levels[k] - levels[first]) / step - (k - first) for k in range(first, last + 1)]
    dnl = [(levels[k + 1] - levels[k]) / step - 1 for k in range(first, last)]
    return mm.worst(inl), mm.worst(dnl)


def model_run(par, name):
    """kp_seq, the ramp and one pixel model for one short frame with this parameter file."""
    image = os.path.join(WORK, "model.vvp")
    if not os.path.exists(image):
        r = subprocess.run(["iverilog", "-g2012", "-P", "kp_model_transfer.N_CONV=16", "-P",
                            "kp_model_transfer.N_INT=20", "-P", "kp_model_transfer.PIXELS=1",
                            "-s", "kp_model_transfer", "-o", image]
                           + [os.path.join(ROOT, f) for f in ("logic/kp_seq.sv", "model/kp_pixel_model.sv",
                                                             "model/kp_ramp.sv", "model/kp_model_transfer.sv")],
                           capture_output=True, text=True)
        if r.returncode != 0:
            return None, r.stdout + r.stderr
    inputs = os.path.join(WORK, "one.in")
    with open(inputs, "w") as f:
        f.write("4000 1e-9\n")
    out = os.path.join(WORK, name + ".out")
    if os.path.exists(out):
        os.remove(out)
    args = ["vvp", "-n", image, f"+inputs={inputs}", f"+out={out}"]
    if par is not None:
        args.append(f"+kp_model={par}")
    r = subprocess.run(args, capture_output=True, text=True)
    ok = r.returncode == 0 and "FATAL" not in r.stdout and os.path.exists(out) and open(out).read().strip()
    return bool(ok), r.stdout + r.stderr


def main():
    os.makedirs(WORK, exist_ok=True)
    passed = failed = 0

    def check(name, ok, why=""):
        nonlocal passed, failed
        passed, failed = passed + bool(ok), failed + (not ok)
        print(f"{'pass' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}")

    # a known supply current, 1 uA for 1 us then 3 uA for 2 us, as the model's charge record
    # gives it at each 200 ns clock edge: its energy and its current code by code
    t = [k * 200e-9 for k in range(16)]
    q = [1e-6 * min(x, 1e-6) + 3e-6 * max(x - 1e-6, 0.0) for x in t]
    e = mm.energy_from_charge(q[-1] - q[0], 1.8)
    check("energy of a known profile", abs(e - 1.8 * 7e-12) < 1e-9 * 1.8 * 7e-12, f"{e}")
    per = mm.charge_currents(t, q, 0.0, 200e-9, 15)
    check("per-code currents of a known profile",
          all(abs(a - b) < 1e-15 for a, b in zip(per, [1e-6] * 5 + [3e-6] * 10)), f"{per}")
    check("mean over peak", abs(mm.mean_over_peak([1, 1, 1, 5]) - 0.4) < 1e-12
          and abs(mm.mean_over_peak([5, 1, 1, 1]) - 0.4) < 1e-12)
    check("the worst keeps its sign, either order", mm.worst([1.0, -3.0, 2.0]) == -3.0
          and mm.worst([-3.0, 1.0]) == -3.0 and mm.worst([1.0, -3.0]) == -3.0
          and mm.worst([3.0, -1.0]) == 3.0 and mm.worst([-1.0, 3.0]) == 3.0)

    # INL and DNL of known transfers, wide code first or narrow code first, at either position
    for name, widths in [("wide, then narrow", {100: 1.4, 200: 0.7}),
                         ("narrow, then wide", {100: 0.7, 200: 1.4}),
                         ("narrow wider than wide", {100: 0.55, 200: 1.3}),
                         ("wide wider than narrow", {100: 1.3, 200: 0.55})]:
        levels, xs, codes = known_transfer(widths, 50, 300)
        want_inl, want_dnl = exact_linearity(levels, 50, 300)
        found = mm.transitions(xs, codes)
        inl, dnl, _ = mm.linearity(found, 50, 300, "endpoint")
        check(f"INL and DNL within 0.01 LSB, {name}",
              abs(inl - want_inl) < 0.01 and abs(dnl - want_dnl) < 0.01,
              f"inl {inl:.4f} (exact {want_inl:.4f}), dnl {dnl:.4f} (exact {want_dnl:.4f})")
    # levels from the unrounded code of a converter 2 % steep with 3.3 LSB of offset, sampled
    # every 21.7 LSB: each level exact
    inputs = [50.0 + 21.7 * k for k in range(20)]
    falls = [1.02 * x + 3.3 for x in inputs]
    levels = mm.levels_from_fall(falls, inputs)
    check("levels from the unrounded code", all(abs(v - (k - 3.3) / 1.02) < 1e-9 for k, v in levels.items())
          and min(levels) == 55 and max(levels) == 474, f"{min(levels)}..{max(levels)}")
    try:
        mm.transitions([0.0, 1.0, 2.0], [5, 7, 6])
        check("a code that falls is refused", False, "no error")
    except mm.MeasureError:
        check("a code that falls is refused", True)
    check("dynamic range of 100 uV read noise",
          abs(mm.dynamic_range_db(1.0, 100e-6, 1.0 / 4096) - 20 * math.log10(1.0 / math.sqrt(1e-8 + (1.0 / 4096) ** 2 / 12))) < 1e-9)

    # the integration node against a constant capacitance
    node = mm.Node([0.4, 1.5], [1e-12, 1e-12], [1.0], [0.0], 0.3)
    v = node.integrate(1.4, 10e-9, 50e-6, 100e-9)
    check("integration on a constant C", abs(v - 0.9) < 1e-12, f"{v}")

    # the parameter file
    try:
        mm.parameter_file(os.path.join(WORK, "nan.par"), [], [("g", float("nan"))])
        check("a parameter with no value is refused", False, "written")
    except mm.MeasureError:
        check("a parameter with no value is refused", True)

    # the model in Icarus: runs on the committed file, stops on a missing, garbled or short one
    good = os.path.join(ROOT, "tests", "cases", "kp_model_tt.par")
    ok, log = model_run(good, "good")
    check("the model runs on tests/cases/kp_model_tt.par", ok, log[-500:])
    lines = open(good).read().splitlines()
    # a reset switch that lets go ahead of the line's edge: the node integrates from then on
    early = os.path.join(WORK, "early.par")
    with open(early, "w") as f:
        f.write("\n".join(l if not l.startswith("reset_delay ") else "reset_delay -3e-9" for l in lines) + "\n")
    ok_early, log_early = model_run(early, "early")
    v_good = float(open(os.path.join(WORK, "good.out")).read().split()[3]) if ok else None
    v_early = float(open(os.path.join(WORK, "early.out")).read().split()[3]) if ok_early else None
    delay = float(next(l.split()[1] for l in lines if l.startswith("reset_delay ")))
    want = (delay + 3e-9) * 1e-9 / 0.8e-12
    check("a negative reset delay integrates the node from before the edge",
          ok_early and v_good is not None and abs((v_good - v_early) - want) < 0.3 * want,
          f"V(INT) as AZ opens {v_early} against {v_good}, expected {want * 1e6:.2f} uV lower; {log_early[-300:]}")
    garbled = os.path.join(WORK, "garbled.par")
    with open(garbled, "w") as f:
        f.write("\n".join(l if not l.startswith("vx_gain ") else "vx_gain 0.7.48" for l in lines) + "\n")
    short = os.path.join(WORK, "short.par")
    with open(short, "w") as f:
        f.write("\n".join(l for l in lines if not l.startswith("write_width ")) + "\n")
    for name, par in [("no parameter file named", None), ("a missing file", os.path.join(WORK, "none.par")),
                      ("a garbled line", garbled), ("a missing parameter", short)]:
        ok, log = model_run(par, name.replace(" ", "_"))
        check(f"the model stops on {name}", not ok and "FATAL" in log, log[-500:])
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
