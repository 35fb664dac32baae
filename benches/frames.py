#!/usr/bin/env python3
"""Kaipix multi-frame benches: linearity and mc_write, as signoff command benches.

Each frame is one ngspice run of the frame harness (benches/include/kp_frame.spi with the pixel,
the column and kp_seq through d_cosim), because d_cosim's Icarus bridge does not survive an ngspice
`reset`: a later frame, or a window placed from an earlier frame's result, needs a run of its own.
Every frame includes $SIGNOFF_HEADER (models, temperature, seed, options) and $SIGNOFF_NETLIST
(the cells), so all frames of one sample share its mismatch draw (same seed, same devices).

  python3 benches/frames.py linearity   five inputs by VRST over a 128-code window; prints
                                        inl_lsb, gain, offset_lsb (limits in the specification)
  python3 benches/frames.py mc_write    coarse frames find the crossing, a fine frame with a
                                        32-code window centred on it; prints one_pulse, code_ok

Exits non-zero when a frame's simulation fails or prints no figure: a run that cannot be judged
never passes.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
LSB = 1.0 / 4096
VTOP = 1.45
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
RESULTS = ["ideal", "word", "n_wrt", "t_w1", "w1_conv", "bus_code", "base_c", "tconv_c"]


def inline(path):
    """The text of a project file with its own .include lines of project files written in place."""
    out = []
    for line in open(os.path.join(ROOT, path)):
        m = re.match(r"^\.include\s+(benches/\S+|netlist/\S+)\s*$", line)
        out.append(inline(m.group(1)) if m else line)
    return "".join(out)


def frame(name, n_int, n_conv, base, vrst, idet=0.0):
    """Run one frame; return the measured figures of benches/include/kp_frame_meas.ctl."""
    fdir = os.path.join(DIR, name)
    os.makedirs(fdir, exist_ok=True)
    with open(os.path.join(fdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    vvp = os.path.join(ROOT, "build", "logic", f"kp_seq_c{n_conv}_i{n_int}.vvp")
    if not os.path.exists(vvp):
        sys.exit(f"frames: no sequencer image {vvp} (make seq)")
    echo = "\n".join(f'echo "{r} = $&{r}"' for r in RESULTS)
    deck = (
        f"kaipix frame {name}\n"
        f".include {HEADER}\n.include {NETLIST}\n"
        + inline("benches/include/kp_bias.spi")
        + f".param n_int = {n_int}\n.param n_conv = {n_conv}\n.param base = {base}\n"
        f".param idet = {idet}\n.param vrst_v = {vrst:.9f}\n"
        + inline("benches/include/kp_frame.spi")
        + f'.model kpseq d_cosim simulation="ivlng" sim_args=["{vvp}"]\n'
        ".tran 2n {tend} 0 100n\n.control\nrun\n"
        + inline("benches/include/kp_frame_meas.ctl")
        + echo + "\n.endc\n.end\n"
    )
    with open(os.path.join(fdir, "frame.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(fdir, "frame.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "frame.sp"], cwd=fdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(fdir, "frame.log")).read()
    if rc != 0:
        sys.exit(f"frames: ngspice failed on frame {name} (exit {rc}); see {fdir}/frame.log")
    vals = {}
    for r in RESULTS:
        m = re.search(rf"^{r} = (\S+)\s*$", text, re.M)
        if not m:
            sys.exit(f"frames: frame {name} printed no {r}; see {fdir}/frame.log")
        vals[r] = float(m.group(1))
    print(f"# frame {name}: " + ", ".join(f"{k}={v:g}" for k, v in vals.items()), file=sys.stderr)
    return vals


def linearity():
    """Five inputs by VRST (no detector current) over a 128-code window near midscale.

    The centre input runs first, in a window of codes 1952-2111; the other four (centre -47.3,
    -23.6, +24.3 and +47.7 codes: spacings that are no whole number of LSB, so that the five codes
    sample different phases of the quantiser) run in a window placed on the centre's code, so that
    an offset up to the limit keeps them inside. Every window starts its ramp 32 codes above its first code (R3).
    A line code = a + b*ideal is fitted by least squares:
      inl_lsb = max |code - (a + b*ideal)|, gain = b, offset_lsb = (a + b*c) - c at the window centre c.
    """
    rows = []
    f = frame("c", 20, 160, 1952, VTOP - 2048.5 * LSB)
    rows.append(f)
    base = int(f["word"]) - 96 if f["n_wrt"] >= 1 else 1952
    for d in (-47.3, -23.6, 24.3, 47.7):
        rows.append(frame(f"d{d:+.1f}", 20, 160, base, VTOP - (2048.5 + d) * LSB))
    if any(r["n_wrt"] < 1 for r in rows):
        sys.exit("frames: a linearity frame fired no write pulse")
    xs = [r["ideal"] for r in rows]
    ys = [r["word"] for r in rows]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    a = my - b * mx
    inl = max(abs(y - (a + b * x)) for x, y in zip(xs, ys))
    centre = base + 32 + 64
    print(f"inl_lsb = {inl:.4f}")
    print(f"gain = {b:.5f}")
    print(f"offset_lsb = {(a + b * centre) - centre:.3f}")
    for k, r in enumerate(sorted(rows, key=lambda r: r["ideal"])):
        print(f"code_err_{k + 1} = {r['word'] - r['ideal']:.3f}")


def mc_write():
    """One sample's write pulse (R2, R14; second review, case 3).

    Coarse: a 64-code frame from code 2016, moved 48 codes and rerun (three frames at most) until
    the sample fires in convert; the bus code at that edge is its crossing c_x. Fine: codes
    c_x-48 .. c_x+15, i.e. 32 lead codes and the 32-code window [c_x-16, c_x+15].
      one_pulse = 1 only for exactly one pulse in the whole fine frame, rising in convert with FORCE
                  low, inside the window, within 3 codes of c_x.
      code_ok   = |word - bus code at that edge| <= 1 for such a sample; a sample without one good
                  pulse prints code_ok = 1 and code_judged = 0 (the locked row counts it in write_once).
    """
    base, c_x = 2016, None
    for k in range(3):
        f = frame(f"coarse{k}", 20, 64, base, VTOP - 2048.5 * LSB)
        if f["w1_conv"] == 1:
            c_x = int(f["bus_code"])
            break
        # Fired before convert: the crossing lies above this window (earlier codes); else below.
        base += -48 if 0 < f["t_w1"] < f["tconv_c"] else 48
    one_pulse, code_ok, judged, n_wrt = 0, 1, 0, -1
    if c_x is not None:
        f = frame("fine", 20, 64, c_x - 48, VTOP - 2048.5 * LSB)
        n_wrt = f["n_wrt"]
        bc = f["bus_code"]
        one_pulse = int(n_wrt == 1 and f["w1_conv"] == 1 and c_x - 16 <= bc <= c_x + 15
                        and abs(bc - c_x) <= 3)
        if one_pulse:
            judged = 1
            code_ok = int(abs(f["word"] - bc) <= 1)
    print(f"one_pulse = {one_pulse}")
    print(f"code_ok = {code_ok}")
    print(f"code_judged = {judged}")
    print(f"crossing_code = {c_x if c_x is not None else -1}")
    print(f"n_wrt = {n_wrt}")


if __name__ == "__main__":
    {"linearity": linearity, "mc_write": mc_write}[sys.argv[1]]()
