#!/usr/bin/env python3
"""Frame figures from benches/include/kp_frame_meas.ctl's frame_meta.dat, one line a frame.

kp_seq (its Icarus image, built by make seq) replays each frame with the column word that the deck
sampled 4 ns before the capture edge, and gives the binary word it captures. Printed, for the last
frame (frames.py reads every frame through frame_figures):
  code          the word;  ideal  the frame's ideal code
  code_err_lsb  word less the ideal, clipped at 4095
  one_conv      1 if exactly one write pulse fired, in convert; one_force the same, in force
  read_ok       one pulse in convert and the word equal to the bus value at WRT's fall (either
                Gray neighbour where a line was mid-edge then)
  settle_ns, vx_min_v, iref_ua
Exits non-zero when a frame's data or the replay is missing.
"""
import os
import re
import subprocess
import sys

FIELDS = ["base", "n_conv", "n_int", "ideal", "n_wrt", "w1_conv", "w1_force", "bus_code",
          "bus_mid", "wf_code", "out_gray", "settle_ns", "vx_min", "iref_ua"]


# the harness's frame (kp_frame.spi): kp_seq's first edge at T0, one code a T
T, T0, VTOP, LSB = 200e-9, 300e-9, 1.45, 1.0 / 4096


def frame_times(n_int, n_conv):
    """Convert start, force, park and the frame's length, for n_int integrate and n_conv convert
    cycles."""
    tconv = T0 + (20 + n_int) * T
    tforce = tconv + n_conv * T
    tpark = tforce + 2 * T
    return tconv, tforce, tpark, tpark + 6 * T - T0 + T


def frame_ramp(bases, n_int, n_conv):
    """PWL points of the ramp over frames that follow each other: each holds its window's first
    level through sample and pedestal, falls one LSB a code through convert, holds in force, and
    returns to V_TOP for park, read and the next frame's reset."""
    tconv, tforce, tpark, tframe = frame_times(n_int, n_conv)
    ramp = []
    for k, base in enumerate(bases):
        o = k * tframe
        vw0 = VTOP - base * LSB
        vend = vw0 - n_conv * LSB
        ramp += [(o + (T0 if k else 0.0), vw0), (o + tconv, vw0), (o + tforce, vend),
                 (o + tpark, vend), (o + tpark + 20e-9, VTOP)]
        if k + 1 < len(bases):
            ramp.append((o + tframe + T0 - 20e-9, VTOP))
    return ramp


def frame_levels(values, n_int, n_conv):
    """PWL points of a level that each frame sets (detector current, reset level), each set in the
    cycle before its frame's reset, while the pixel is in reset."""
    tframe = frame_times(n_int, n_conv)[3]
    points = []
    for k, v in enumerate(values):
        o = k * tframe
        points += [(o + (T0 - 100e-9 if k else 0.0), v), (o + tframe + T0 - 120e-9, v)]
    return points[:-1]


def read_meta(path):
    if not os.path.exists(path):
        sys.exit(f"frame_post: no {path}")
    rows = []
    for line in open(path):
        vals = line.split()
        if len(vals) != len(FIELDS):
            sys.exit(f"frame_post: unreadable line in {path}: {line.strip()}")
        rows.append(dict(zip(FIELDS, map(float, vals))))
    if not rows:
        sys.exit(f"frame_post: {path} is empty")
    return rows


def capture(rows, root):
    """kp_seq's words for these frames, given the sampled column words."""
    n_conv, n_int = int(rows[0]["n_conv"]), int(rows[0]["n_int"])
    vvp = os.path.join(root, "build", "logic", f"kp_seq_c{n_conv}_i{n_int}.vvp")
    if not os.path.exists(vvp):
        sys.exit(f"frame_post: no sequencer image {vvp} (make seq)")
    args = ["vvp", "-n", vvp, f"+frames={len(rows)}"]
    for k, r in enumerate(rows):
        args += [f"+base{k}={int(r['base'])}", f"+out{k}={int(r['out_gray'])}"]
    run = subprocess.run(args, capture_output=True, text=True)
    words = dict(re.findall(r"^word(\d+) = (\d+)$", run.stdout, re.M))
    if run.returncode != 0 or len(words) != len(rows):
        sys.exit(f"frame_post: kp_seq replay failed: {run.stdout}{run.stderr}")
    return [int(words[str(k)]) for k in range(len(rows))]


def frame_figures(rows, root):
    """Each frame's figures. A run of the pixel alone (out_gray -1) reads no word: its code is the
    bus value at WRT's fall, and its read_ok is 0."""
    alone = all(r["out_gray"] < 0 for r in rows)
    if not alone and any(r["out_gray"] < 0 for r in rows):
        sys.exit("frame_post: some frames of one run read a word and some did not")
    words = [int(r["bus_code"]) for r in rows] if alone else capture(rows, root)
    out = []
    for r, word in zip(rows, words):
        bus = r["bus_code"]
        match = word == bus or (r["bus_mid"] == 1 and abs(word - bus) == 1)
        out.append({
            "code": word, "ideal": r["ideal"],
            "code_err_lsb": word - min(r["ideal"], 4095.0),
            "n_wrt": int(r["n_wrt"]), "one_conv": int(r["w1_conv"]),
            "one_force": int(r["w1_force"]), "bus_code": int(bus), "bus_mid": int(r["bus_mid"]),
            "read_ok": int(r["w1_conv"] == 1 and match and not alone),
            "settle_ns": r["settle_ns"], "vx_min_v": r["vx_min"], "iref_ua": r["iref_ua"]})
    return out


if __name__ == "__main__":
    d = os.environ.get("SIGNOFF_DIR", ".")
    # A transient operating point leaves kp_seq's lines unknown (half VDD) for the whole run.
    log = os.path.join(d, "run.log")
    if not os.path.exists(log):
        sys.exit(f"frame_post: no {log}")
    if "Transient op started" in open(log).read():
        sys.exit(f"frame_post: no operating point in {log}, only a transient one")
    figs = frame_figures(read_meta(os.path.join(d, "frame_meta.dat")), os.getcwd())[-1]
    for k, v in figs.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
