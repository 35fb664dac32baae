#!/usr/bin/env python3
"""Kaipix multi-frame benches as signoff command benches: linearity, mc_write and frame.

Each run is one ngspice run of the frame harness (benches/include/kp_frame.spi with the pixel and
the column, or the pixel alone in runs that only locate a crossing), driven by kp_seq's own sequence: its Icarus image (make seq) writes the d_source
vectors for the run's frames and, afterwards, captures each frame's word from the column word that
the run sampled (benches/frame_post.py). Held start makes kp_seq repeat frames, so one run may hold
several, each with its own window base and input. Every run includes $SIGNOFF_HEADER (models,
temperature, seed, options) and $SIGNOFF_NETLIST (the cells), so all runs of one sample share its
mismatch draw.

  python3 benches/frames.py linearity   five inputs by detector current in one 160-code window;
                                        prints inl_lsb, gain, offset_lsb
  python3 benches/frames.py mc_write    coarse frames find the crossing, a fine frame with a
                                        32-code window centred on it; prints one_pulse, code_ok
  python3 benches/frames.py frame       two frames storing Gray 101010101010 and 010101010101,
                                        each crossing placed mid-code; prints code_err_lsb,
                                        read_ok, settle_ns, vx_min_v, iref_ua

Exits non-zero when a run's simulation fails or prints no figure: a run that cannot be judged
never passes.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_post  # noqa: E402

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
GIVEN = set(m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", open(NETLIST).read(), re.M | re.I))
LSB = 1.0 / 4096
VTOP = 1.45
T = 200e-9
T0 = 300e-9
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def inline(path):
    """The text of a project file with its own .include lines of project files written in place,
    less the netlist of any cell that signoff gives in $SIGNOFF_NETLIST."""
    out = []
    for line in open(os.path.join(ROOT, path)):
        m = re.match(r"^\.include\s+(benches/\S+|netlist/\S+)\s*$", line)
        if m and m.group(1).startswith("netlist/") and os.path.basename(m.group(1))[:-6].lower() in GIVEN:
            continue
        out.append(inline(m.group(1)) if m else line)
    return "".join(out)


def pwl(points):
    return " ".join(f"{t:.9e} {v:.9e}" for t, v in points)


def run(name, n_int, n_conv, frames, column=True):
    """One ngspice run of len(frames) frames, each (base, vrst, idet); frame_post's figures.
    Without the column (kp_bus_drive.spi) the run reads no word; runs that only find a crossing
    take that form, at about a ninth of the time."""
    fdir = os.path.join(DIR, name)
    os.makedirs(fdir, exist_ok=True)
    with open(os.path.join(fdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    meta = os.path.join(fdir, "frame_meta.dat")
    if os.path.exists(meta):
        os.remove(meta)
    vvp = os.path.join(ROOT, "build", "logic", f"kp_seq_c{n_conv}_i{n_int}.vvp")
    if not os.path.exists(vvp):
        sys.exit(f"frames: no sequencer image {vvp} (make seq)")
    vec = os.path.join(fdir, "seq.vec")
    args = ["vvp", "-n", vvp, f"+frames={len(frames)}", f"+vec={vec}"]
    args += [f"+base{k}={f[0]}" for k, f in enumerate(frames)]
    seq = subprocess.run(args, capture_output=True, text=True)
    if seq.returncode != 0 or not os.path.exists(vec):
        sys.exit(f"frames: kp_seq gave no sequence for {name}: {seq.stdout}{seq.stderr}")

    tframe = frame_post.frame_times(n_int, n_conv)[3]
    chain = "kp_chain.spi" if column else "kp_bus_drive.spi"
    harness = inline("benches/include/kp_frame.spi") + inline(f"benches/include/{chain}")
    ramp = frame_post.frame_ramp([f[0] for f in frames], n_int, n_conv)
    vrst = frame_post.frame_levels([f[1] for f in frames], n_int, n_conv)
    idet = frame_post.frame_levels([f[2] for f in frames], n_int, n_conv)
    harness, n = re.subn(r"VRAMPs ramp_s 0 pwl\(.*?\)\n(?=RRAMP)",
                         f"VRAMPs ramp_s 0 pwl({pwl(ramp)})\n", harness, flags=re.S)
    if n != 1:
        sys.exit("frames: the harness's ramp source was not found")
    measure = inline("benches/include/kp_frame_meas.ctl")
    ctl = ""
    for k, (base, _, _) in enumerate(frames):
        m = measure.replace("let toff = 0\n", f"let toff = {k * tframe:.9e}\n")
        ctl += m.replace("let basef = base_c\n", f"let basef = {base}\n")
    tend = T0 + tframe * len(frames) - T + 60e-9
    deck = (
        f"kaipix frames {name}\n"
        f".include {HEADER}\n.include {NETLIST}\n"
        + inline("benches/include/kp_bias.spi")
        + f".param n_int = {n_int}\n.param n_conv = {n_conv}\n.param base = {frames[0][0]}\n"
        f".param idet = {frames[0][2]:.6e}\n.param vrst_v = {frames[0][1]:.9f}\n"
        + harness
        + f"VRSTF vrst_f 0 pwl({pwl(vrst)})\n"
        + f'.model kpseq d_source(input_file="{vec}")\n'
        f".tran 2n {tend:.6e} 0 {{tmax}}\n.control\nrun\n" + ctl + ".endc\n.end\n"
    )
    # The reset level from its own PWL source, still behind the harness's 1 kOhm.
    deck = deck.replace("RRST   vrst_s vrst 1k", "RRST   vrst_f vrst 1k")
    deck, n = re.subn(r"^IDET .*$", f"IDET  det detcom pwl({pwl(idet)})", deck, flags=re.M)
    if n != 1:
        sys.exit("frames: the harness's detector source was not found")
    with open(os.path.join(fdir, "frame.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(fdir, "frame.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "frame.sp"], cwd=fdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        sys.exit(f"frames: ngspice failed on {name} (exit {rc}); see {fdir}/frame.log")
    text = open(os.path.join(fdir, "frame.log")).read()
    searches = r"t_(w1|w2|w3|wf1|settle)"
    if re.search(rf"^Error: (?!measure\s+{searches}\b)", text, re.M) or "failed!" in re.sub(
            rf"meas tran {searches} .*failed!", "", text):
        sys.exit(f"frames: ngspice reported an error on {name}; see {fdir}/frame.log")
    # A transient operating point leaves kp_seq's lines unknown (half VDD) for the whole run.
    if "Transient op started" in text:
        sys.exit(f"frames: no operating point on {name}, only a transient one; see {fdir}/frame.log")
    rows = frame_post.read_meta(meta)
    if len(rows) != len(frames):
        sys.exit(f"frames: {name} measured {len(rows)} of {len(frames)} frames")
    figs = frame_post.frame_figures(rows, ROOT)
    for k, f in enumerate(figs):
        print(f"# {name} frame {k}: " + ", ".join(f"{a}={b:g}" for a, b in f.items()),
              file=sys.stderr)
    return figs, rows


def linearity():
    """Five inputs by detector current over a fixed 250-cycle integration from VRST at V_TOP less
    the pedestal, in 160-code windows near midscale, so that the detector current that AD and the
    ramp source carry through convert is in the figure.

    A probe frame at the current that C_INT of the extracted core at tt turns into code 2048.5,
    in a window of codes 1984-2111, gives the swing that current really makes here and the code it
    gives (a probe that fires outside its window runs once more at the corrected current). The
    main run then holds the five inputs: 2048.5 and -47.3, -23.6, +24.3 and +47.7 codes from it
    (spacings that are no whole number of LSB, so that the five codes sample different phases of
    the quantiser), all in a window placed 96 codes above the probe's code, so that an offset up to
    the limit keeps them inside and every ramp starts 32 codes above its input. A line
    code = a + b*ideal is fitted by least squares:
      inl_lsb = max |code - (a + b*ideal)|, gain = b, offset_lsb = (a + b*c) - c at the window centre c.
    """
    n_int = 250
    vrst = VTOP - 48 * LSB
    cint_tt = 0.82e-12

    def swing(ideal):
        return ideal - (VTOP - vrst) / LSB

    cur = cint_tt * swing(2048.5) * LSB / (n_int * T)
    for k in range(2):
        (probe,), _ = run(f"probe{k}", n_int, 128, [(1984, vrst, cur)], column=False)
        cur *= swing(2048.5) / swing(probe["ideal"])
        # the code gives the offset only where the probe converted inside its window; else run
        # it again at the corrected current, which lands at code 2048.5
        if probe["one_conv"] == 1:
            break
    else:
        sys.exit("frames: the linearity probe did not convert inside its window twice")
    base = int(probe["code"] + 2048.5 - probe["ideal"]) - 96
    inputs = [cur * swing(2048.5 + d) / swing(2048.5) for d in (0.0, -47.3, -23.6, 24.3, 47.7)]
    rows, _ = run("main", n_int, 160, [(base, vrst, i) for i in inputs])
    if any(r["n_wrt"] < 1 for r in rows):
        sys.exit("frames: a linearity frame fired no write pulse")
    xs = [r["ideal"] for r in rows]
    ys = [r["code"] for r in rows]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    a = my - b * mx
    inl = max(abs(y - (a + b * x)) for x, y in zip(xs, ys))
    centre = base + 32 + 64
    print(f"inl_lsb = {inl:.4f}")
    print(f"gain = {b:.5f}")
    print(f"offset_lsb = {(a + b * centre) - centre:.3f}")
    print(f"one_conv = {int(all(r['one_conv'] == 1 for r in rows))}")
    for k, r in enumerate(sorted(rows, key=lambda r: r["ideal"])):
        print(f"code_err_{k + 1} = {r['code'] - r['ideal']:.3f}")
    print(f"idet_centre_na = {cur * 1e9:.4f}")


def mc_write():
    """One sample's write pulse.

    Coarse: a 64-code frame from code 2016, moved 48 codes and rerun (three frames at most) until
    the sample fires in convert; the bus code at WRT's fall is its crossing c_x. Fine: codes
    c_x-48 .. c_x+15, i.e. 32 lead codes and the 32-code window [c_x-16, c_x+15].
      one_pulse = 1 only for exactly one pulse in the whole fine frame, in convert, inside the
                  window, within 3 codes of c_x.
      code_ok   = |word - bus code at WRT's fall| <= 1 for such a sample; a sample without one good
                  pulse prints code_ok = 1 and code_judged = 0 (the locked row counts it in write_once).
    """
    base, c_x = 2016, None
    for k in range(3):
        (f,), (m,) = run(f"coarse{k}", 20, 64, [(base, VTOP - 2048.5 * LSB, 0.0)], column=False)
        if f["n_wrt"] >= 1 and 0 <= m["wf_code"] < 64:
            c_x = int(f["bus_code"])
            break
        # No crossing in the window: above it if the ramp started below V(INT), else below.
        base += -48 if f["ideal"] < base else 48
    one_pulse, code_ok, judged, n_wrt = 0, 1, 0, -1
    if c_x is not None:
        (f,), _ = run("fine", 20, 64, [(c_x - 48, VTOP - 2048.5 * LSB, 0.0)])
        n_wrt = f["n_wrt"]
        bc = f["bus_code"]
        one_pulse = int(n_wrt == 1 and f["one_conv"] == 1 and c_x - 16 <= bc <= c_x + 15
                        and abs(bc - c_x) <= 3)
        if one_pulse:
            judged = 1
            code_ok = int(abs(f["code"] - bc) <= 1)
    print(f"one_pulse = {one_pulse}")
    print(f"code_ok = {code_ok}")
    print(f"code_judged = {judged}")
    print(f"crossing_code = {c_x if c_x is not None else -1}")
    print(f"n_wrt = {n_wrt}")


def frame():
    """The whole chain at this corner storing Gray 101010101010 and 010101010101.

    Inputs are detector currents over 250 cycles from VRST at V_TOP less the pedestal. Probe run: two
    frames at the nominal C_INT's currents for each word's code (binary 3276 and 1638) give the
    swing each current really makes here. Locating run: the currents scaled to put each input
    mid-code on its word, in 128-code windows from 64 codes above it; WRT's fall gives where this
    corner's offset puts each crossing. Main run: the currents moved so that WRT falls mid-code on
    each word, each in a 128-code window starting 40 codes above the higher of input and word;
    where a word is missed, the main run is placed again from its own WRT fall (three at most).
      code_err_lsb  the main frames' word less ideal, the worse of the two
      read_ok       1 only if each main frame fired one pulse in convert, stored its word exactly,
                    and read back the bus value at its own WRT fall
      settle_ns     the smaller read margin; vx_min_v the lower VX; iref_ua the larger VREF current
    """
    words = [3276, 1638]
    n_int = 250
    vrst = VTOP - 48 * LSB
    cint_nom = 0.78e-12

    def swing(ideal):
        return ideal - (VTOP - vrst) / LSB

    cur = [cint_nom * swing(c + 0.5) * LSB / (n_int * T) for c in words]
    figs, _ = run("probe", n_int, 32, [(c - 64, vrst, i) for c, i in zip(words, cur)], column=False)
    cur = [i * swing(c + 0.5) / swing(f["ideal"]) for c, i, f in zip(words, cur, figs)]
    loc = [(c - 64, vrst, i) for c, i in zip(words, cur)]
    figs, rows = run("locate", n_int, 128, loc, column=False)
    for c, f in zip(words, figs):
        if f["one_conv"] != 1:
            sys.exit(f"frames: the locating frame for code {c} fired no single pulse in convert")
    # Move each input so that WRT falls mid-code on its word; where a frame still misses its word
    # (the offset moves a little with the input), move again from that frame (three runs at most).
    frames = [(b, v, i) for b, v, i in loc]
    for attempt in range(3):
        main = []
        for c, (base, _, i), f, r in zip(words, frames, figs, rows):
            ideal = f["ideal"] + (c + 0.5) - (base + r["wf_code"])
            main.append((int(min(c, ideal)) - 40, vrst, i * swing(ideal) / swing(f["ideal"]), c))
        frames = [m[:3] for m in main]
        figs, rows = run(f"main{attempt}", n_int, 128, frames)
        if all(f["code"] == m[3] and f["one_conv"] == 1 for f, m in zip(figs, main)):
            break
    errs = [f["code_err_lsb"] for f in figs]
    ok = all(f["read_ok"] == 1 and f["code"] == m[3] for f, m in zip(figs, main))
    print(f"code_err_lsb = {max(errs, key=abs):.4f}")
    print(f"read_ok = {int(ok)}")
    print(f"settle_ns = {min(f['settle_ns'] for f in figs):.3f}")
    print(f"vx_min_v = {min(f['vx_min_v'] for f in figs):.4f}")
    print(f"iref_ua = {max(f['iref_ua'] for f in figs):.4f}")
    print(f"placements = {attempt + 1}")
    for k, (f, m) in enumerate(zip(figs, main)):
        print(f"word_{k + 1} = {f['code']}")
        print(f"target_{k + 1} = {m[3]}")
        print(f"bus_{k + 1} = {f['bus_code']}")
        print(f"ideal_{k + 1} = {f['ideal']:.3f}")
        print(f"idet_na_{k + 1} = {m[2] * 1e9:.4f}")


if __name__ == "__main__":
    {"linearity": linearity, "mc_write": mc_write, "frame": frame}[sys.argv[1]]()
