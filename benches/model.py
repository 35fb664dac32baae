#!/usr/bin/env python3
"""The model bench: the real-number model of the pixel and column (model/kp_pixel_model.sv),
characterised at the bench's corner from the extracted pixel core and the column bit's schematic,
run over the 4096-code transfer in Icarus with kp_seq, and compared with the transistors at three
inputs (main). Where the pixel runs alone its bus lines sit at VBL through the column driver's
output resistance onto their 1.5 pF (those of kp_bus_drive.spi, without its Gray sources): those
runs read no stored code.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_post  # noqa: E402
import model_meas as mm  # noqa: E402

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ["SIGNOFF_VDD"])
GIVEN = set(m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", open(NETLIST).read(), re.M | re.I))
LSB = 1.0 / 4096
VTOP = 1.45
VRST = VTOP - 48 * LSB
T = 200e-9
T0 = 300e-9
N_INT = 250
REFRESH = 100e-9            # kp_pixel_model's integration step (REFRESH_NS)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SPENT = {}


class BenchError(Exception):
    pass


def inline_text(text):
    out = []
    for line in text.splitlines(keepends=True):
        m = re.match(r"^\.include\s+(benches/\S+|netlist/\S+)\s*$", line)
        if m and m.group(1).startswith("netlist/") and os.path.basename(m.group(1))[:-6].lower() in GIVEN:
            continue
        out.append(inline_text(open(os.path.join(ROOT, m.group(1))).read()) if m else line)
    return "".join(out)


def inline(path):
    return inline_text(open(os.path.join(ROOT, path)).read())


def pwl(points):
    return " ".join(f"{t:.9e} {v:.9e}" for t, v in points)


def ngspice(name, deck, searches=None):
    fdir = os.path.join(DIR, name)
    os.makedirs(fdir, exist_ok=True)
    with open(os.path.join(fdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(fdir, "run.sp"), "w") as f:
        f.write(deck)
    start = time.time()
    with open(os.path.join(fdir, "run.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=fdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    SPENT[name] = time.time() - start
    text = open(os.path.join(fdir, "run.log")).read()
    if rc != 0:
        raise BenchError(f"ngspice failed on {name} (exit {rc}); see {fdir}/run.log")
    if searches:
        text = re.sub(rf"^Error: measure\s+{searches}\b.*$", "", text, flags=re.M)
        text = re.sub(rf"meas tran {searches} .*failed!", "", text)
    if re.search(r"^Error", text, re.M) or "failed!" in text or "Transient op started" in text:
        raise BenchError(f"ngspice reported an error or no operating point on {name}; see {fdir}/run.log")
    return fdir, text


def sequencer(n_conv, n_int):
    """kp_seq's Icarus image with these phase lengths, built in this run's folder where
    frame_post's capture replay finds it (a root of its own)."""
    image = os.path.join(DIR, "seq", "root", "build", "logic", f"kp_seq_c{n_conv}_i{n_int}.vvp")
    if not os.path.exists(image):
        os.makedirs(os.path.dirname(image), exist_ok=True)
        r = subprocess.run(["iverilog", "-g2012", f"-P", f"kp_seq_cosim.N_CONV={n_conv}",
                            "-P", f"kp_seq_cosim.N_INT={n_int}", "-s", "kp_seq_cosim", "-o", image,
                            os.path.join(ROOT, "logic", "kp_seq.sv"),
                            os.path.join(ROOT, "logic", "kp_seq_cosim.sv")],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise BenchError(f"kp_seq does not compile: {r.stdout}{r.stderr}")
    return image


def sequence(fdir, n_conv, n_int, bases):
    """kp_seq's d_source vectors for these frames; returns the file and its rows (time, lines)."""
    os.makedirs(fdir, exist_ok=True)
    vec = os.path.join(fdir, "seq.vec")
    args = ["vvp", "-n", sequencer(n_conv, n_int), f"+frames={len(bases)}", f"+vec={vec}"]
    args += [f"+base{k}={b}" for k, b in enumerate(bases)]
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vec):
        raise BenchError(f"kp_seq gave no sequence: {r.stdout}{r.stderr}")
    rows = []
    for line in open(vec):
        parts = line.split()
        rows.append((float(parts[0]), [p == "1s" for p in parts[1:]]))
    return vec, rows


LINES = ["rd", "colon"] + [f"g{k}" for k in range(11, -1, -1)] + ["enw", "force", "rlat", "en",
                                                                  "ad", "az", "rstn"]


def edges(rows, line, rising):
    """Times at which kp_seq's line changes to the given level."""
    k = LINES.index(line)
    out = []
    for (_, a), (t1, b) in zip(rows, rows[1:]):
        if a[k] != b[k] and b[k] == rising:
            out.append(t1)
    return out


def pixel_harness(save, ramp, extra=""):
    """The frame harness with the pixel alone. The bus lines sit at VBL through the column
    driver's resistance (kp_bus_drive.spi's) onto their 1.5 pF, and the Gray lines' row drivers,
    which only the column loads, are left out: a line toggling each code through them and the bus
    quadruples the run's time, and these runs read no stored code."""
    text = inline("benches/include/kp_frame.spi")
    text, n = re.subn(r"^XLG\d+ .*\n", "", text, flags=re.M)
    if n != 12:
        raise BenchError("the harness's twelve Gray row lines were not found")
    text, n = re.subn(r"^\.save .*\n(?:\+.*\n)*", save, text, flags=re.M)
    if n != 1:
        raise BenchError("the harness's .save lines were not found")
    text, n = re.subn(r"VRAMPs ramp_s 0 pwl\(.*?\)\n(?=RRAMP)", f"VRAMPs ramp_s 0 pwl({pwl(ramp)})\n",
                      text, flags=re.S)
    if n != 1:
        raise BenchError("the harness's ramp source was not found")
    bus = inline("benches/include/kp_bus_drive.spi")
    bus, n = re.subn(r"^ABUS .*\n(?:\+.*\n)*", "", bus, flags=re.M)
    bus, m = re.subn(r"^(RBUS\d+)\s+gd\d+\s+(bus\d+)\s+(\S+)", r"\1 vbl \2 \3", bus, flags=re.M)
    if n != 1 or m != 12:
        raise BenchError("kp_bus_drive.spi's bus sources were not found")
    return text + bus + extra


def deck(title, params, harness, vec, tend, control, tmax="{tmax}"):
    return (f"kaipix model {title}\n.include {HEADER}\n.include {NETLIST}\n"
            + inline("benches/include/kp_bias.spi")
            + "".join(f".param {k} = {v}\n" for k, v in params.items())
            + harness
            + f'.model kpseq d_source(input_file="{vec}")\n'
            + f".tran 2n {tend:.6e} 0 {tmax}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            + control + ".endc\n.end\n")


# Front-end pixels: (detector current, reset level). The first discharges C_INT over the whole
# swing; the next two give V(DET) at other currents; the dark ones at three reset levels give the
# node's own leakage and the clamp's current near the bottom of the swing; the last, at ten times
# full scale, rests on the clamp.
FRONT = [(16e-9, VRST), (4e-9, VRST), (1e-9, VRST), (0.0, VRST), (0.0, 0.9), (0.0, 0.5),
         (160e-9, VRST)]


def front():
    """Reset, integration and AZ's opening of the FRONT pixels side by side, the pixel alone: C_INT(V)
    from the times a full-scale discharge takes through 25 mV steps, V(DET) against the DI current,
    the node's leakage from dark pixels at three reset levels, the reset and EN steps and the row
    line's delay."""
    fdir = os.path.join(DIR, "front")
    vec, rows = sequence(fdir, 16, N_INT, [0])
    t_az = edges(rows, "az", False)[0]
    t_rst = edges(rows, "rstn", True)[0]
    extra = ""
    names = ["xpix.int", "det", "en"]
    for k, (cur, vr) in enumerate(FRONT[1:], 1):
        extra += (f"XPIX{k} vddp 0 det{k} vbdi vrst{k} rst_n vab ramp vref vbc az ad en rlat force rd\n"
                  "+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 kp_pixel\n"
                  f"IDET{k} det{k} detcom dc {cur:.6e}\nRSH{k} det{k} detcom 1G\n"
                  f"VRST{k} vrst{k}_s 0 {vr:.6f}\nRRST{k} vrst{k}_s vrst{k} 1k\n")
        names += [f"xpix{k}.int", f"det{k}"]
    save = ".save v(az) v(rst_n) " + " ".join(f"v({n})" for n in names) + "\n"
    harness = pixel_harness(save, [(0, VTOP)], extra)
    params = {"n_int": N_INT, "n_conv": 16, "base": 0, "idet": f"{FRONT[0][0]:.6e}",
              "vrst_v": f"{FRONT[0][1]:.9f}"}
    control = ("wrdata front.dat v(az) v(rst_n) " + " ".join(f"v({n})" for n in names) + "\n")
    ngspice("front", deck("front", params, harness, vec, t_az + 1e-6, control, tmax="1u"))
    t_en = edges(rows, "en", True)[0]
    return (mm.read_columns(os.path.join(fdir, "front.dat"),
                            ["v(az)", "v(rst_n)"] + [f"v({n})" for n in names]), t_rst, t_en, t_az)


def bench_value(path, pattern):
    m = re.search(pattern, open(os.path.join(ROOT, path)).read(), re.M)
    if not m:
        raise BenchError(f"{path} has no {pattern}")
    return spice_number(m.group(1))


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    m = re.match(r"^([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not m:
        raise BenchError(f"not a number: {text}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def front_model(data, t_rst, t_en, t_az):
    """The integration node's parameters from the front run: C_INT(V), the node's leakage, the DI
    stage's V(DET), the reset level and step, the step as EN turns on, the clamp, and the row
    line's delay. kp_pixel_model integrates on them, and each pixel's V(INT) as AZ opens is
    checked against that integration (fit_lsb)."""
    t = data["time"]
    half = VDD / 2
    vcom = bench_value("benches/include/kp_bias.spi", r"^\.param vdetcom\s*=\s*(\S+)")
    shunt = bench_value("benches/include/kp_sources.spi", r"^RSH\s+det\s+detcom\s+(\S+)")
    t_rst_line = mm.crossing(t, data["v(rst_n)"], half, True, t_rst)
    t_en_line = mm.crossing(t, data["v(en)"], half, True, t_en)
    t_az_line = mm.crossing(t, data["v(az)"], half, False, t_az)
    line_delay = t_az_line - t_az
    quiet = (t_rst_line + 0.5e-6, t_en_line - 0.1e-6)
    pix = []
    for k, (cur, vr) in enumerate(FRONT):
        node, det = ("xpix.int", "det") if k == 0 else (f"xpix{k}.int", f"det{k}")
        v = data[f"v({node})"]
        v_det = mm.mean(t, data[f"v({det})"], *quiet)
        pix.append({"i_det": cur, "vrst": vr, "v": v, "v_det": v_det,
                    "i_di": cur + (v_det - vcom) / shunt,
                    "v_reset": mm.mean(t, v, t_rst - 0.5e-6, t_rst),
                    "v_en": mm.interpolate(t, v, t_en_line - 0.05e-6),
                    "v_az": mm.interpolate(t, v, t_az_line)})
    # C(V) from the full-swing pixel between release and EN, from the times it falls through
    # 25 mV levels; the dark pixels' drift over the same span gives the node's leakage
    full = pix[0]
    top = mm.interpolate(t, full["v"], quiet[0])
    bottom = full["v_en"]
    levels = [top - 0.005 - 0.025 * k for k in range(int((top - bottom - 0.01) / 0.025) + 1)]
    dark = [p for p in pix if p["i_det"] == 0.0]
    leak_v, leak_i = [1.0], [0.0]
    for _ in range(3):
        cv, cc = mm.capacitance(t, full["v"], lambda v: full["i_di"] + mm.interpolate(leak_v, leak_i, v),
                                levels)
        pts = []
        for p in dark:
            ts = [tt for tt in t if quiet[0] <= tt <= quiet[1]]
            vs = [mm.interpolate(t, p["v"], tt) for tt in ts]
            _, slope = mm.fit_line(ts, vs)
            level = sum(vs) / len(vs)
            pts.append((level, -slope * mm.interpolate(cv, cc, level) - p["i_di"]))
        pts.sort()
        leak_v, leak_i = [p[0] for p in pts], [p[1] for p in pts]
    # V(INT) in reset against the DI current (the reset switch and VRST's 1 kOhm carry it)
    at_vrst = [p for p in pix[:-1] if p["vrst"] == VRST]
    a, b = mm.fit_line([p["i_di"] for p in at_vrst], [p["v_reset"] for p in at_vrst])
    reset_resistance = -b
    clamp = pix[-1]["v_az"]
    node = mm.Node(cv, cc, leak_v, leak_i, clamp)
    # Each pixel's step as the reset switch opens (the model starting at the line's delay), and
    # as EN turns on. The reset step grows with the current where the switch opens later than
    # the line's mid-swing: a line through the pixels at VRST gives the step and that delay.
    span_rst = t_en_line - 0.05e-6 - (t_rst + line_delay)
    span_en = t_az_line - t_en_line + 0.05e-6
    for p in pix[:-1]:
        v0 = p["vrst"] - p["i_di"] * reset_resistance
        p["reset_step"] = p["v_en"] - node.integrate(v0, p["i_di"], span_rst, REFRESH)
        p["reset_step"] *= mm.interpolate(cv, cc, p["v_en"]) / mm.interpolate(cv, cc, v0)
        p["enable_step"] = p["v_az"] - node.integrate(p["v_en"], p["i_di"], span_en, REFRESH)
    s0, slope = mm.fit_line([p["i_di"] / mm.interpolate(cv, cc, VRST) for p in at_vrst],
                            [p["reset_step"] for p in at_vrst])
    reset_delay = line_delay + slope
    # the kick as a charge, against the DI current
    for p in pix[:-1]:
        p["enable_charge"] = p["enable_step"] * mm.interpolate(cv, cc, p["v_en"])
    q0, q1 = mm.fit_line([p["i_di"] for p in at_vrst], [p["enable_charge"] for p in at_vrst])
    for p in pix[:-1]:
        p["fit_lsb"] = (model_front(node, p["i_di"], p["vrst"] - p["i_di"] * reset_resistance + s0,
                                    reset_delay, line_delay, q0 + q1 * p["i_di"], t_rst, t_en, t_az)
                        - p["v_az"]) / LSB
    det = sorted({(p["i_di"], p["v_det"]) for p in pix if p["vrst"] == VRST})
    return {"c_int_v": cv, "c_int": cc, "leak_v": leak_v, "leak_i": leak_i,
            "reset_resistance": reset_resistance, "reset_intercept": a, "reset_step": s0,
            "reset_delay": reset_delay, "enable_charge": q0, "enable_charge_slope": q1,
            "line_delay": line_delay, "clamp": clamp,
            "det_i": [d[0] for d in det], "det_v": [d[1] for d in det],
            "vcom": vcom, "shunt": shunt, "pixels": pix, "node": node}


def model_front(node, i_di, v0, reset_delay, line_delay, kick, t_rst, t_en, t_az):
    """V(INT) as AZ opens, as kp_pixel_model integrates it."""
    a = t_rst + reset_delay
    b = t_en + line_delay
    c = t_az + line_delay
    v = node.integrate(v0, i_di, b - a, REFRESH)
    return node.integrate(node.voltage(node.charge(v) + kick), i_di, c - b, REFRESH)


def predict_az(fr, i_det, t_rst, t_en, t_az):
    """V(INT) as AZ opens for a detector current, by the front run's integration."""
    i_di = mm.detector_current(i_det, fr["det_i"], fr["det_v"], fr["vcom"], fr["shunt"])
    v0 = VRST - i_di * fr["reset_resistance"] + fr["reset_step"]
    kick = fr["enable_charge"] + fr["enable_charge_slope"] * i_di
    return model_front(fr["node"], i_di, v0, fr["reset_delay"], fr["line_delay"], kick, t_rst, t_en, t_az)


def current_for(fr, v_az, t_rst, t_en, t_az):
    """The detector current that brings V(INT) to v_az as AZ opens."""
    lo, hi = 0.0, 40e-9
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        if predict_az(fr, mid, t_rst, t_en, t_az) > v_az:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# The conversion run: three pixels alone, V(INT) as AZ opens near these levels. Each holds a
# staircase of ramp distances (STEP_CODES codes a step, the current averaged over its last 1 us),
# then the ramp falls at its real slope from SLOPE_FROM above the crossing through it.
CONVERT_LEVELS = [1.33, 0.95, 0.50]
STAIRS = [0.9, 0.7, 0.5, 0.4, 0.3, 0.22, 0.16, 0.12, 0.09, 0.07, 0.055, 0.045, 0.038]
STEP_CODES = 10
SLOPE_FROM = 0.030
SLOPE_CODES = 190
N_STAIR = (len(STAIRS) + 1) * STEP_CODES
N_CONVERT = N_STAIR + SLOPE_CODES


def convert(fr, t_rst, t_en, t_az):
    """One pixel over three frames: a staircase of ramp distances up to 0.9 V from V(INT), two
    microseconds a step, then the ramp at its real slope through the crossing. It gives the supply
    current against distance and code by code near the crossing, VX's gain, the decision and its
    delay, the write pulse's charge, the current in every phase, and EN's kick in frames after the
    first."""
    fdir = os.path.join(DIR, "convert")
    n = len(CONVERT_LEVELS)
    vec, rows = sequence(fdir, N_CONVERT, N_INT, [0] * n)
    tconv, tforce, tpark, tframe = frame_post.frame_times(N_INT, N_CONVERT)
    ramp, plan = [], []
    currents = [current_for(fr, level, t_rst, t_en, t_az) for level in CONVERT_LEVELS]
    for k, (level, cur) in enumerate(zip(CONVERT_LEVELS, currents)):
        o = k * tframe
        d0 = VTOP - level
        stairs = [d for d in STAIRS if d < d0 - 0.005]
        hold = (len(STAIRS) + 1 - len(stairs)) * STEP_CODES * T
        pts = [(o + (T0 if k else 0.0), VTOP), (o + tconv + hold, VTOP)]
        t = o + tconv + hold
        for d in stairs:
            pts += [(t + 20e-9, level + d), (t + STEP_CODES * T, level + d)]
            t += STEP_CODES * T
        pts += [(t + 20e-9, level + SLOPE_FROM),
                (o + tforce, level + SLOPE_FROM - (o + tforce - t - 20e-9) / T * LSB),
                (o + tpark, level + SLOPE_FROM - (o + tforce - t - 20e-9) / T * LSB),
                (o + tpark + 20e-9, VTOP)]
        if k + 1 < n:
            pts.append((o + tframe + T0 - 20e-9, VTOP))
        ramp += pts
        plan.append({"i_det": cur, "level": level, "stairs": stairs, "hold": hold,
                     "slope_start": t + 20e-9, "offset": o})
    idet = frame_post.frame_levels(currents, N_INT, N_CONVERT)
    names = ["az", "rst_n", "en", "ad", "force", "ramp", "vref", "xpix.int", "xpix.vx", "xpix.wrt"]
    save = ".save " + " ".join(f"v({x})" for x in names) + " i(vddp)\n"
    harness = pixel_harness(save, ramp)
    harness, k = re.subn(r"^IDET .*$", f"IDET  det detcom pwl({pwl(idet)})", harness, flags=re.M)
    if k != 1:
        raise BenchError("the harness's detector source was not found")
    params = {"n_int": N_INT, "n_conv": N_CONVERT, "base": 0, "idet": f"{plan[0]['i_det']:.6e}",
              "vrst_v": f"{VRST:.9f}"}
    tend = T0 + tframe * n - T + 60e-9
    control = "wrdata convert.dat " + " ".join(f"v({x})" for x in names) + " i(vddp)\n"
    ngspice("convert", deck("convert", params, harness, vec, tend, control))
    data = mm.read_columns(os.path.join(fdir, "convert.dat"), [f"v({x})" for x in names] + ["i(vddp)"])
    return data, rows, plan


def frame_edges(rows, start):
    """kp_seq's edges of the frame that starts at `start`, each the first after the one before."""
    out, after = {}, start
    for name, line, rising in [("reset_end", "rstn", True), ("en", "en", True), ("az", "az", False),
                               ("ad", "ad", True), ("force", "force", True),
                               ("park", "force", False), ("read", "colon", True),
                               ("read_end", "colon", False)]:
        later = [e for e in edges(rows, line, rising) if e > after]
        if not later:
            raise BenchError(f"kp_seq's sequence has no {name} edge after {after:.6g} s")
        out[name] = after = later[0]
    return out


def convert_model(data, rows, plan, fr, trip):
    """The comparator's parameters and the pixel's currents from the conversion run."""
    t = data["time"]
    i = [-x for x in data["i(vddp)"]]
    vint = data["v(xpix.int)"]
    vx = [a - b for a, b in zip(data["v(xpix.vx)"], data["v(vref)"])]
    half = VDD / 2
    rramp = bench_value("benches/include/kp_frame.spi", r"^RRAMP\s+ramp_s\s+ramp\s+(\S+)")
    tconv = frame_post.frame_times(N_INT, N_CONVERT)[0]
    frames = []
    for k, p in enumerate(plan):
        o = p["offset"]
        e = frame_edges(rows, o)
        f = {"i_det": p["i_det"], "edges": e,
             "i_di": mm.detector_current(p["i_det"], fr["det_i"], fr["det_v"], fr["vcom"], fr["shunt"])}
        f["t_az"] = mm.crossing(t, data["v(az)"], half, False, e["az"])
        f["v_az"] = mm.interpolate(t, vint, f["t_az"])
        f["t_wr"] = mm.crossing(t, data["v(xpix.wrt)"], half, True, o + tconv)
        f["t_wf"] = mm.crossing(t, data["v(xpix.wrt)"], half, False, f["t_wr"])
        if f["t_wr"] < p["slope_start"]:
            raise BenchError(f"the conversion run's frame {k} fired before its ramp's slope")
        # the decision: VX - VREF falls through the comparator's static trip
        f["t_trip"] = mm.crossing(t, vx, trip, False, p["slope_start"] + 0.1e-6)
        f["d_trip"] = mm.interpolate(t, vint, f["t_trip"]) - f["v_az"]
        f["delay"] = f["t_wr"] - f["t_trip"]
        f["width"] = f["t_wf"] - f["t_wr"]
        # g: VX - VREF against V(INT) on the slope, 25 mV to 3 mV above the crossing
        ts = [tt for tt in t if p["slope_start"] + 0.2e-6 <= tt < f["t_trip"]]
        pts = [(mm.interpolate(t, vint, tt) - f["v_az"], mm.interpolate(t, vx, tt)) for tt in ts]
        pts = [q for q in pts if 0.003 <= q[0] <= 0.025]
        _, f["g"] = mm.fit_line([q[0] for q in pts], [q[1] for q in pts])
        f["vx_offset"] = trip - f["g"] * f["d_trip"]
        # the supply current in each state
        f["reset"] = mm.mean(t, i, (e["reset_end"] - 1.5e-6), e["reset_end"])
        f["integrate"] = mm.mean(t, i, e["reset_end"] + 1e-6, e["en"] - 0.1e-6)
        f["autozero"] = mm.mean(t, i, e["en"], e["ad"])
        f["fired"] = mm.mean(t, i, f["t_wf"] + 1e-6, e["force"])
        f["force"] = mm.mean(t, i, e["force"], e["park"])
        f["park"] = mm.mean(t, i, e["park"], e["read"])
        f["read"] = mm.mean(t, i, e["read"], e["read_end"])
        span = f["t_wf"] + 100e-9 - f["t_wr"]
        f["write_charge"] = mm.integral(t, i, f["t_wr"], f["t_wf"] + 100e-9) - f["fired"] * span
        # the staircase: current and distance from the decision over each step's last 1 us
        stairs = []
        start = o + tconv + p["hold"]
        for j in range(len(p["stairs"])):
            a, b = start + (j + 1) * STEP_CODES * T - 1e-6, start + (j + 1) * STEP_CODES * T
            stairs.append((mm.mean(t, vint, a, b) - f["v_az"] - f["d_trip"], mm.mean(t, i, a, b)))
            f.setdefault("ramp_drop", []).append(mm.mean(t, data["v(ramp)"], a, b) - mm.mean(t, vint, a, b))
        f["stairs"] = stairs
        # each code on the slope, up to WRT's rise
        codes = []
        j = 0
        while True:
            a = o + tconv + (N_STAIR + 1 + j) * T
            b = min(a + T, f["t_wr"])
            if b <= a:
                break
            x = mm.interpolate(t, vint, 0.5 * (a + b)) - f["v_az"] - f["d_trip"]
            codes.append((x, mm.mean(t, i, a, b), a - o - tconv))
            j += 1
        f["codes"] = codes
        # the same codes on from WRT, for the crossing's record
        after = []
        for j in range(12):
            a = f["t_wr"] + j * T
            after.append((mm.interpolate(t, vint, a + T / 2) - f["v_az"] - f["d_trip"], mm.mean(t, i, a, a + T),
                          a - o - tconv))
        f["after"] = after
        frames.append(f)
    return frames, rramp


def storage_nodes():
    """The names of the twelve storage nodes inside the pixel as the netlist gives it."""
    text = open(NETLIST).read()
    for form in ("xmem_sn{}", "xmem.sn{}"):
        if re.search(rf"\s{re.escape(form.format(0))}\s", text, re.I):
            return [f"xpix.{form.format(k)}" for k in range(12)]
    raise BenchError("the pixel's storage nodes were not found in the netlist")


def steps(edges_at, low, high, start_high=False):
    """A PWL line with 2 ns edges at the given times, starting low (or high)."""
    level = high if start_high else low
    pts = [(0.0, level)]
    for t in edges_at:
        pts.append((t, level))
        level = low if level == high else high
        pts.append((t + 2e-9, level))
    return " ".join(f"{t:.9e} {v}" for t, v in pts)


# The memory run: the pixel alone, lines from bench sources through their row drivers. FORCE
# writes bus line k at WRITE_LEVELS[k % 6] (VBL and VDD stand for the drivers' two levels); then
# lines 0-5 hold at VBL and 6-11 at VDD for HOLD; then every line sits at the column's clamp
# level, RD rises, and each line's current is the bit's read current.
WRITE_LEVELS = ["vbl", 0.5, 0.7, 0.9, 1.1, "vdd"]
HOLD = 300e-6


def memory():
    """Six levels written into the memory by FORCE, held 300 us with the lines low and high, and
    each line's current read at the column's clamp level."""
    t_w, t_hold = 1.0e-6, 1.8e-6
    t_read = t_hold + HOLD
    t_rd = t_read + 0.2e-6
    t_end = t_rd + 1.0e-6
    nodes = storage_nodes()
    lines = {"rst_n": steps([], 0, "{vdd}"), "az": steps([], 0, "{vdd}", True),
             "ad": steps([], 0, "{vdd}"), "en": steps([], 0, "{vdd}"),
             "rlat": steps([t_w - 0.2e-6, t_w + 0.6e-6], 0, "{vdd}", True),
             "force": steps([t_w, t_w + 0.4e-6], 0, "{vdd}"),
             "rd": steps([t_rd, t_rd + 0.8e-6], 0, "{vdd}")}
    text = ".include benches/include/kp_sources.spi\nVRAMP ramp 0 {vtop}\n"
    text += ".include benches/include/kp_pixel_chain.spi\n"
    for name, wave in lines.items():
        text += f"VL{name} l_{name} 0 pwl({wave})\nXL{name} l_{name} {name} kp_rowline\n"
    for k in range(12):
        level = WRITE_LEVELS[k % 6]
        level = f"{{{level}}}" if isinstance(level, str) else f"{level}"
        hold = "{vbl}" if k < 6 else "{vdd}"
        text += (f"VB{k} bsrc{k} 0 pwl(0 {level} {t_hold:.9e} {level} {t_hold + 2e-9:.9e} {hold} "
                 f"{t_read:.9e} {hold} {t_read + 2e-9:.9e} {{vcl}})\n"
                 f"RB{k} bsrc{k} bus{k} 300\nCB{k} bus{k} 0 1.5p\n")
    vectors = ["v(xpix.wrt)", "v(force)"] + [f"v({n})" for n in nodes] + [f"i(vb{k})" for k in range(12)]
    text += ".save " + " ".join(vectors) + " i(vddp)\n"
    body = (f"kaipix model memory\n.include {HEADER}\n.include {NETLIST}\n"
            + inline("benches/include/kp_bias.spi")
            + f".param idet = 0\n.param vrst_v = {VRST:.9f}\n" + inline_text(text)
            + f".tran 2n {t_end:.6e} 0 200n\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            + "wrdata memory.dat " + " ".join(vectors) + " i(vddp)\n.endc\n.end\n")
    fdir, _ = ngspice("memory", body)
    data = mm.read_columns(os.path.join(fdir, "memory.dat"), vectors + ["i(vddp)"])
    t = data["time"]
    i = [-x for x in data["i(vddp)"]]
    half = VDD / 2
    t_wr = mm.crossing(t, data["v(xpix.wrt)"], half, True, t_w)
    t_wf = mm.crossing(t, data["v(xpix.wrt)"], half, False, t_wr)
    base = mm.mean(t, i, t_w - 0.15e-6, t_w)
    out = {"force_delay": t_wr - t_w, "force_width": t_wf - t_wr,
           "force_charge": mm.integral(t, i, t_wr, t_wf + 100e-9) - base * (t_wf + 100e-9 - t_wr)}
    bits = []
    for k in range(12):
        v = data[f"v({nodes[k]})"]
        written = mm.mean(t, v, t_hold - 0.3e-6, t_hold)
        after = mm.mean(t, v, t_hold + 0.2e-6, t_hold + 0.4e-6)
        a = mm.mean(t, v, t_hold + 10e-6, t_hold + 12e-6)
        b = mm.mean(t, v, t_read - 2e-6, t_read)
        read = -mm.mean(t, data[f"i(vb{k})"], t_rd + 0.6e-6, t_rd + 0.8e-6)
        bits.append({"written": written, "step": after - written, "level": 0.5 * (a + b),
                     "rate": (a - b) / (t_read - 1e-6 - t_hold - 11e-6), "end": b, "read": read})
    # a bus line's step couples into its storage node through the write device
    vbl = bench_value("benches/include/kp_bias.spi", r"^\.param vbl\s*=\s*(\S+)")
    out["bus_coupling"] = 0.5 * (bits[6]["step"] / (VDD - vbl) + bits[5]["step"] / (vbl - VDD))
    out["store_low"] = 0.5 * (bits[0]["written"] + bits[6]["written"])
    out["store_high"] = 0.5 * (bits[5]["written"] + bits[11]["written"])
    for name, group in (("droop_low", bits[:6]), ("droop_high", bits[6:])):
        pts = sorted((b["level"], b["rate"]) for b in group)
        out[name + "_level"], out[name] = [p[0] for p in pts], [p[1] for p in pts]
    pts = sorted((b["end"], b["read"]) for b in bits)
    out["read_level"], out["read_current"] = [p[0] for p in pts], [p[1] for p in pts]
    out["bits"] = bits
    return out


# The column run: one kp_colbit on its 1.5 pF line, its lines from bench sources through their
# row drivers, a bench current sink on the bus standing for the bit's read current. Gray edges
# with the driver on, ENW's edges, a read of a 0, a read of a 1 (the pixel's '1' current from
# RD's time on), then the reference: the sink ramps up and down and OUT's two flips average it.
def column(i_one):
    """One column bit with a bench current sink on its line: its idle and read currents, its edge
    charges, OUT's delay and the reference."""
    g_at = [1e-6, 2e-6, 3e-6, 4e-6]
    enw_at = [5e-6, 6e-6, 7e-6, 8.2e-6, 9e-6, 10.2e-6, 11e-6, 41.4e-6]
    colon_at = [7e-6, 8.2e-6, 9e-6, 10.2e-6, 11e-6, 41.4e-6]
    t_one, up, top, down = 9.2e-6, 11.2e-6, 26.2e-6, 41.2e-6
    i_top = 3.0e-6
    sink = pwl([(0, 0), (t_one, 0), (t_one + 20e-9, i_one), (10.2e-6, i_one), (10.2e-6 + 20e-9, 0),
                (up, 0), (top, i_top), (down, 0)])
    rowline = re.search(r"^\.subckt kp_rowline.*?^\.ends\n", inline("benches/include/kp_pixel_chain.spi"),
                        re.S | re.M)
    if not rowline:
        raise BenchError("kp_pixel_chain.spi has no kp_rowline")
    text = (inline("benches/include/kp_sources.spi") + rowline.group(0)
            + f"VLG l_g 0 pwl({steps(g_at, 0, '{vdd}')})\nXLG l_g g kp_rowline\n"
            f"VLENW l_enw 0 pwl({steps(enw_at, 0, '{vdd}', True)})\nXLENW l_enw enw kp_rowline\n"
            f"VLCOLON l_colon 0 pwl({steps(colon_at, 0, '{vdd}')})\nXLCOLON l_colon colon kp_rowline\n"
            "XBIT vddc vddb 0 vbl vcl vbp g enw colon bus out kp_colbit\nCBUS bus 0 1.5p\n"
            f"ISINK bus 0 pwl({sink})\n")
    vectors = ["v(bus)", "v(out)", "v(g)"]
    body = (f"kaipix model column\n.include {HEADER}\n.include {NETLIST}\n"
            + inline("benches/include/kp_bias.spi")
            + f".param idet = 0\n.param vrst_v = {VRST:.9f}\n" + text
            + ".save v(bus) v(out) v(g) i(vddc)\n"
            + f".tran 2n 41.6u 0 50n\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            + "wrdata column.dat v(bus) v(out) v(g) i(vddc)\n.endc\n.end\n")
    fdir, _ = ngspice("column", body)
    data = mm.read_columns(os.path.join(fdir, "column.dat"), vectors + ["i(vddc)"])
    t = data["time"]
    i = [-x for x in data["i(vddc)"]]
    half = VDD / 2
    vbl = bench_value("benches/include/kp_bias.spi", r"^\.param vbl\s*=\s*(\S+)")
    out = {"idle": mm.mean(t, i, 0.5e-6, 1e-6)}

    # each edge's charge over the code after it
    out["edge_time"] = T

    def edge(at, base):
        return mm.integral(t, i, at, at + T) - base * T

    out["gray_rise"] = 0.5 * (edge(g_at[0], out["idle"]) + edge(g_at[2], out["idle"]))
    out["gray_fall"] = 0.5 * (edge(g_at[1], out["idle"]) + edge(g_at[3], out["idle"]))
    mid = 0.5 * (vbl + VDD)
    out["bus_delay"] = 0.25 * sum(mm.crossing(t, data["v(bus)"], mid, k % 2 == 0, at) - at
                                  for k, at in enumerate(g_at))
    out["enable_fall"] = edge(enw_at[0], out["idle"])
    out["enable_rise"] = edge(enw_at[1], out["idle"])
    out["on"] = mm.mean(t, i, 7.6e-6, 8.2e-6)
    out["colon_rise"] = edge(colon_at[0], out["on"]) + edge(enw_at[2], 0) - edge(enw_at[0], 0)
    out["colon_fall"] = edge(colon_at[1], out["idle"]) + edge(enw_at[3], 0) - edge(enw_at[1], 0)
    out["read_gain"] = (mm.mean(t, i, 9.8e-6, 10.2e-6) - out["on"]) / i_one
    # OUT is valid from its last crossing after RD's time (none: valid at once), and must read
    # the bench's 0 and 1 at the capture, 0.8 us after RD
    out["delay"] = 0.0
    for rd in (7.2e-6, t_one):
        last = [t[k + 1] for k in range(len(t) - 1) if rd <= t[k + 1] <= rd + 0.8e-6
                and (data["v(out)"][k] - half) * (data["v(out)"][k + 1] - half) < 0]
        if last:
            out["delay"] = max(out["delay"], last[-1] - rd)
    if mm.interpolate(t, data["v(out)"], 8.0e-6) > half or mm.interpolate(t, data["v(out)"], t_one + 0.8e-6) < half:
        raise BenchError("the column bit read the bench's 0 or 1 wrong")
    a = mm.crossing(t, data["v(out)"], half, True, up)
    b = mm.crossing(t, data["v(out)"], half, False, top)
    out["reference"] = 0.5 * (i_top * (a - up) / (top - up) + i_top * (down - b) / (down - top))
    out["reference_spread"] = i_top * ((a - up) / (top - up) - (down - b) / (down - top))
    return out


def noise():
    """Read noise at INT, .noise of the comparator plus kT/C, as benches/noise.sp finds it at this
    corner; also the comparator's static trip (VX - VREF where it sets, swept slowly)."""
    text = inline("benches/noise.sp")
    # the trip's sweep from 5 mV above to 5 mV below VREF in 50 uV steps, a tenth of the deck's
    # points (the sweep is nearly all of its time); it still holds every corner's trip
    text, n = re.subn(r"^dc vd 20m -20m -0\.02m$", "dc vd 5m -5m -0.05m", text, flags=re.M)
    if n != 1:
        raise BenchError("benches/noise.sp's trip sweep was not found")
    title, rest = text.split("\n", 1)
    _, log = ngspice("noise", f"{title}\n.include {HEADER}\n.include {NETLIST}\n{rest}")
    out = {}
    for name in ("total_uv", "comparator_uv", "reset_ktc_uv", "sampling_ktc_uv", "c_int_ff", "g",
                 "vx_trip_mv"):
        m = re.search(rf"^{name} = (\S+)$", log, re.M)
        if not m:
            raise BenchError(f"the noise run printed no {name}")
        out[name] = float(m.group(1))
    return out


def conversion_table(frames):
    """The supply current against the distance from the decision: the staircase of the frame
    that starts farthest from its crossing, then the slope's codes of the middle frame, every
    code within 4 mV of the decision and every eighth above."""
    wide = max(frames, key=lambda f: max(x for x, _ in f["stairs"]))
    mid = frames[len(frames) // 2]
    pts = list(wide["stairs"])
    for n, (x, i, _) in enumerate(mid["codes"]):
        if x < 0.004 or n % 8 == 0:
            pts.append((x, i))
    pts.sort()
    out = []
    for x, i in pts:
        if not out or x > out[-1][0] + 1e-7:
            out.append((x, i))
    return [p[0] for p in out], [p[1] for p in out]


def parameters(fr, conv, rramp, mem, col, noise_out, repeat_charge):
    """The model's parameter file entries."""
    vbl = bench_value("benches/include/kp_bias.spi", r"^\.param vbl\s*=\s*(\S+)")
    later = conv[1:]
    levels = [f["v_az"] for f in conv]
    order = sorted(range(len(conv)), key=lambda k: levels[k])
    drops = [d / f["i_di"] for f in later for d in f["ramp_drop"]]
    drops.sort()

    def avg(name, frames=conv):
        return sum(f[name] for f in frames) / len(frames)

    conv_x, conv_i = conversion_table(conv)
    e = ["# bench and sequence", ("supply", VDD), ("ramp_top", VTOP), ("lsb", LSB),
         ("line_delay", fr["line_delay"]), ("bus_low", vbl),
         "# integration node", ("reset_level", VRST), ("reset_resistance", fr["reset_resistance"]),
         ("reset_step", fr["reset_step"]), ("reset_delay", fr["reset_delay"]),
         ("enable_charge", repeat_charge), ("enable_charge_first", fr["enable_charge"]),
         ("enable_charge_slope", fr["enable_charge_slope"]), ("clamp_level", fr["clamp"]),
         ("detector_common", fr["vcom"]), ("shunt_resistance", fr["shunt"]),
         ("ramp_resistance", rramp + drops[len(drops) // 2])]
    e += mm.table("c_int", "c_int_voltage", "c_int", fr["c_int_v"], fr["c_int"])
    e += mm.table("detector", "detector_current", "detector_voltage", fr["det_i"], fr["det_v"])
    e += mm.table("node_leak", "node_leak_voltage", "node_leak", fr["leak_v"], fr["leak_i"])
    e += ["# sampling and comparator", ("vx_gain", avg("g")),
          ("comparator_offset", noise_out["vx_trip_mv"] * 1e-3),
          ("write_width", avg("width")), ("write_charge", avg("write_charge")),
          ("force_delay", mem["force_delay"]), ("force_charge", mem["force_charge"])]
    e += mm.table("vx_offset", "vx_offset_level", "vx_offset", [levels[k] for k in order],
                  [conv[k]["vx_offset"] for k in order])
    e += mm.table("comparator_delay", "comparator_delay_level", "comparator_delay",
                  [levels[k] for k in order], [conv[k]["delay"] for k in order])
    e += ["# pixel supply current", ("current_reset", avg("reset", later)),
          ("current_integrate", avg("integrate")), ("current_autozero", avg("autozero")),
          ("current_fired", avg("fired")), ("current_force", avg("force")),
          ("current_park", avg("park")), ("current_read", avg("read"))]
    e += mm.table("conversion", "conversion_distance", "conversion_current", conv_x, conv_i)
    e += ["# memory", ("store_high", mem["store_high"]), ("store_low", mem["store_low"]),
          ("bus_coupling", mem["bus_coupling"])]
    e += mm.table("droop_low", "droop_low_level", "droop_low", mem["droop_low_level"], mem["droop_low"])
    e += mm.table("droop_high", "droop_high_level", "droop_high", mem["droop_high_level"],
                  mem["droop_high"])
    e += mm.table("read", "read_level", "read_current", mem["read_level"], mem["read_current"])
    e += ["# column, all twelve bits", ("column_reference", col["reference"]),
          ("column_delay", col["delay"] + fr["line_delay"]), ("column_bus_delay", col["bus_delay"]),
          ("column_idle", 12 * col["idle"]), ("column_on", 12 * col["on"]),
          ("column_read_gain", col["read_gain"]), ("column_edge_time", col["edge_time"]),
          ("column_gray_rise_charge", col["gray_rise"]), ("column_gray_fall_charge", col["gray_fall"]),
          ("column_enable_rise_charge", 12 * col["enable_rise"]),
          ("column_enable_fall_charge", 12 * col["enable_fall"]),
          ("column_colon_rise_charge", 12 * col["colon_rise"]),
          ("column_colon_fall_charge", 12 * col["colon_fall"])]
    return e


def repeat_charge(fr, conv, t_rst, t_en, t_az):
    """EN's kick in a frame after the first, from the conversion run's later frames: the charge
    their V(INT) as AZ opened asks beyond the first frame's kick."""
    extra = []
    for f in conv[1:]:
        pred = predict_az(fr, f["i_det"], t_rst, t_en, t_az)
        extra.append((f["v_az"] - pred) * mm.interpolate(fr["c_int_v"], fr["c_int"], f["v_az"]))
    return fr["enable_charge"] + sum(extra) / len(extra)


MATCH_CODES = 56    # each transistor frame's window
MATCH_LEAD = 36     # codes of the window above the model's code


def transistor_frames(name, frames):
    """One run of the whole chain (pixel, column, kp_seq's sequence) over len(frames) frames, each
    (base, detector current), reset at VRST; frame_post's figures for each."""
    fdir = os.path.join(DIR, name)
    os.makedirs(fdir, exist_ok=True)
    meta = os.path.join(fdir, "frame_meta.dat")
    if os.path.exists(meta):
        os.remove(meta)
    vec, _ = sequence(fdir, MATCH_CODES, N_INT, [f[0] for f in frames])
    tframe = frame_post.frame_times(N_INT, MATCH_CODES)[3]
    harness = inline("benches/include/kp_frame.spi") + inline("benches/include/kp_chain.spi")
    ramp = frame_post.frame_ramp([f[0] for f in frames], N_INT, MATCH_CODES)
    idet = frame_post.frame_levels([f[1] for f in frames], N_INT, MATCH_CODES)
    harness, n = re.subn(r"VRAMPs ramp_s 0 pwl\(.*?\)\n(?=RRAMP)", f"VRAMPs ramp_s 0 pwl({pwl(ramp)})\n",
                         harness, flags=re.S)
    harness, m = re.subn(r"^IDET .*$", f"IDET  det detcom pwl({pwl(idet)})", harness, flags=re.M)
    if n != 1 or m != 1:
        raise BenchError("the harness's ramp or detector source was not found")
    measure = inline("benches/include/kp_frame_meas.ctl")
    ctl = ""
    for k, (base, _) in enumerate(frames):
        c = measure.replace("let toff = 0\n", f"let toff = {k * tframe:.9e}\n")
        ctl += c.replace("let basef = base_c\n", f"let basef = {base}\n")
    tend = T0 + tframe * len(frames) - T + 60e-9
    body = (f"kaipix model {name}\n.include {HEADER}\n.include {NETLIST}\n"
            + inline("benches/include/kp_bias.spi")
            + f".param n_int = {N_INT}\n.param n_conv = {MATCH_CODES}\n.param base = {frames[0][0]}\n"
            + f".param idet = {frames[0][1]:.6e}\n.param vrst_v = {VRST:.9f}\n" + harness
            + f'.model kpseq d_source(input_file="{vec}")\n'
            + f".tran 2n {tend:.6e} 0 {{tmax}}\n.control\nrun\n" + ctl + ".endc\n.end\n")
    ngspice(name, body, searches=r"t_(w1|w2|w3|wf1|settle)")
    rows = frame_post.read_meta(meta)
    if len(rows) != len(frames):
        raise BenchError(f"{name} measured {len(rows)} of {len(frames)} frames")
    # frame_post replays kp_seq's capture from the image it finds under ROOT/build/logic
    return frame_post.frame_figures(rows, os.path.join(DIR, "seq", "root"))


def model_image(n_conv, pixels, trace=-1):
    """kp_model_transfer's Icarus image: kp_seq, the ramp and `pixels` models."""
    image = os.path.join(DIR, "icarus", f"transfer_c{n_conv}_p{pixels}_t{trace}.vvp")
    os.makedirs(os.path.dirname(image), exist_ok=True)
    r = subprocess.run(["iverilog", "-g2012", "-P", f"kp_model_transfer.N_CONV={n_conv}",
                        "-P", f"kp_model_transfer.N_INT={N_INT}", "-P", f"kp_model_transfer.PIXELS={pixels}",
                        "-P", f"kp_model_transfer.TRACE={trace}", "-s", "kp_model_transfer", "-o", image]
                       + [os.path.join(ROOT, f) for f in ("logic/kp_seq.sv", "model/kp_pixel_model.sv",
                                                         "model/kp_ramp.sv", "model/kp_model_transfer.sv")],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"the model does not compile: {r.stdout}{r.stderr}")
    return image


OUT_FIELDS = ["frame", "pixel", "i_det", "v_az", "code", "charge", "pixel_charge", "code_at_fall"]


def run_model(name, image, par, frames, trace=False):
    """The model over frames, each (base, [detector currents]); rows of OUT_FIELDS, and the
    trace's rows (frame, time ns, total charge, pixel charge) if asked."""
    fdir = os.path.join(DIR, "icarus")
    inputs = os.path.join(fdir, f"{name}.in")
    out = os.path.join(fdir, f"{name}.out")
    with open(inputs, "w") as f:
        for base, currents in frames:
            f.write(f"{base} " + " ".join(f"{c:.9e}" for c in currents) + "\n")
    args = ["vvp", "-n", image, f"+kp_model={par}", f"+inputs={inputs}", f"+out={out}"]
    if trace:
        args.append(f"+trace={os.path.join(fdir, name + '.trace')}")
    start = time.time()
    r = subprocess.run(args, capture_output=True, text=True)
    SPENT[name] = time.time() - start
    if r.returncode != 0 or "FATAL" in r.stdout or not os.path.exists(out):
        raise BenchError(f"the model's {name} run failed: {r.stdout[-2000:]}{r.stderr[-2000:]}")
    rows = []
    for line in open(out):
        v = line.split()
        if len(v) != len(OUT_FIELDS):
            raise BenchError(f"the model's {name} run wrote an unreadable line: {line.strip()}")
        rows.append(dict(zip(OUT_FIELDS, [int(v[0]), int(v[1])] + [float(x) for x in v[2:4]]
                             + [int(v[4])] + [float(x) for x in v[5:]])))
    if len(rows) != sum(len(c) for _, c in frames):
        raise BenchError(f"the model's {name} run converted {len(rows)} of its inputs")
    rows.sort(key=lambda r: (r["frame"], r["pixel"]))
    traced = []
    if trace:
        for line in open(os.path.join(fdir, name + ".trace")):
            v = line.split()
            traced.append((int(v[0]), float(v[1]) * 1e-9, float(v[2]), float(v[3])))
    return rows, traced


MATCH_TARGETS = [330.4, 2060.7, 3790.2]   # ideal codes of the three compared inputs
SPREAD = 120                              # transfer inputs spread over the range
DENSE = (2040.0, 64, 1.0 / 16)            # a run of inputs this finely spaced from this code
PIXELS = 64


def traced_codes(trace, frame, key, start, codes):
    """Per-code currents over convert from a trace's charges at each clock edge (key 2: supply,
    3: the pixel's own)."""
    pts = [(r[1], r[key]) for r in trace if r[0] == frame]
    return mm.charge_currents([p[0] for p in pts], [p[1] for p in pts], start, T, codes)


def main():
    """Characterise, write kp_model_<corner>.par in $SIGNOFF_DIR, run the model over whole 4096-code
    ramps (model/kp_model_transfer.sv, 64 pixels side by side: 120 inputs spread over the range and
    64 inputs 1/16 LSB apart near midscale), then convert three inputs on transistors in one run of
    three frames of the whole chain, each in a 56-code window starting 36 codes above the model's
    code, and the model in the same windows; a transistor code outside its window is a miss,
    counted at the window's far edge. INL and DNL (endpoint fit) come from transition levels
    interpolated on each input's code before rounding, at WRT's fall; the fine inputs' own
    transitions check them."""
    noise_out = noise()
    data, t_rst, t_en, t_az = front()
    fr = front_model(data, t_rst, t_en, t_az)
    cdata, rows, plan = convert(fr, t_rst, t_en, t_az)
    conv, rramp = convert_model(cdata, rows, plan, fr, noise_out["vx_trip_mv"] * 1e-3)
    mem = memory()
    col = column(mem["read_current"][-1])
    kick = repeat_charge(fr, conv, t_rst, t_en, t_az)
    par = os.path.join(DIR, f"kp_model_{CORNER}.par")
    mm.parameter_file(par, [f"written by benches/model.py at {CORNER} ({VDD:g} V, "
                            f"{os.environ.get('SIGNOFF_TEMP', '?')} C) from the extracted pixel "
                            "and the column's schematic"],
                      parameters(fr, conv, rramp, mem, col, noise_out, kick))

    # inputs: detector currents that put V(INT) as AZ opens near these ideal codes
    def current(code):
        return current_for(fr, VTOP - code * LSB, t_rst, t_en, t_az)

    spread = [60.3 + (4085.0 - 60.3) * k / (SPREAD - 1) for k in range(SPREAD)]
    match_i = [current(c) for c in MATCH_TARGETS]
    frame0 = match_i + [current(2048.5)] + [current(c) for c in spread[0::2]]
    frame1 = [0.0] * 3 + [current(4000.5)] + [current(c) for c in spread[1::2]]
    frame2 = [current(DENSE[0] + k * DENSE[2]) for k in range(DENSE[1])]
    frame0 += [frame0[-1]] * (PIXELS - len(frame0))
    frame1 += [frame1[-1]] * (PIXELS - len(frame1))
    image = model_image(4096, PIXELS, trace=3)
    out, trace = run_model("transfer", image, par, [(0, frame0), (0, frame1), (0, frame2)], trace=True)

    # the three inputs on transistors, each in a window placed from the model's code, and the
    # model in the same windows
    predicted = [out[k]["code"] for k in range(3)]
    bases = [max(0, min(4096 - MATCH_CODES, c - MATCH_LEAD)) for c in predicted]
    figs = transistor_frames("match", list(zip(bases, match_i)))
    wrows, _ = run_model("windows", model_image(MATCH_CODES, 1), par,
                         [(b, [i]) for b, i in zip(bases, match_i)])
    errors, misses = [], 0
    with open(os.path.join(DIR, "match.csv"), "w") as f:
        f.write("input_a,ideal,transistor_code,model_code\n")
        for base, i, tr, mo in zip(bases, match_i, figs, wrows):
            f.write(f"{i:.6e},{tr['ideal']:.3f},{tr['code']},{mo['code']}\n")
            if tr["one_conv"] != 1 or not base <= tr["bus_code"] < base + MATCH_CODES:
                misses += 1
                bound = max(mo["code"] - base, base + MATCH_CODES - 1 - mo["code"])
                print(f"# miss: input {i:.4e} A fired outside its window {base}-{base + MATCH_CODES - 1}"
                      f" (model {mo['code']}); counted as {bound} LSB")
                errors.append(bound)
            else:
                errors.append(mo["code"] - tr["code"])
            print(f"# match: input {i:.4e} A, ideal {tr['ideal']:.2f}, transistor {tr['code']}, "
                  f"model {mo['code']} (whole ramp {predicted[len(errors) - 1]})")

    # transfer: every spread input's code, and the transition levels from the code at WRT's fall
    ideal = lambda r: (VTOP - r["v_az"]) / LSB
    spread_rows = [r for r in out if r["frame"] < 2 and r["pixel"] >= 4]
    dense_rows = [r for r in out if r["frame"] == 2]
    with open(os.path.join(DIR, "transfer.csv"), "w") as f:
        f.write("ideal,code,code_at_fall\n")
        for r in sorted(spread_rows + dense_rows, key=ideal):
            f.write(f"{ideal(r):.4f},{r['code']},{r['code_at_fall']:.4f}\n")
    wrong = [r for r in spread_rows + dense_rows if r["code"] != math.floor(r["code_at_fall"])]
    levels = mm.levels_from_fall([r["code_at_fall"] for r in spread_rows], [ideal(r) for r in spread_rows])
    first, last = min(levels), max(levels)
    inl, dnl, _ = mm.linearity(levels, first, last, "endpoint")
    # the fine run: its own transitions against the interpolated levels
    found = mm.transitions([ideal(r) for r in dense_rows], [r["code"] for r in dense_rows])
    dense_check = mm.worst([found[k] - levels[k] for k in found if k in levels])
    mid = [r for r in out if r["frame"] == 0 and r["pixel"] == 3][0]
    # per-code currents of the traced pixel: supply at midscale, its own near full scale
    tconv0 = frame_post.frame_times(N_INT, 4096)[0]
    tframe = frame_post.frame_times(N_INT, 4096)[3]
    mid_codes = traced_codes(trace, 0, 2, tconv0, 4096)
    mid_pixel = traced_codes(trace, 0, 3, tconv0, 4096)
    full_pixel = traced_codes(trace, 1, 3, tconv0 + tframe, 4096)
    with open(os.path.join(DIR, "current.csv"), "w") as f:
        f.write("code,supply_a,pixel_a\n")
        for k, (a, b) in enumerate(zip(mid_codes, mid_pixel)):
            f.write(f"{k},{a:.6e},{b:.6e}\n")
    mid_conv = conv[len(conv) // 2]
    with open(os.path.join(DIR, "crossing.csv"), "w") as f:
        f.write("time_from_convert_us,distance_from_decision_mv,pixel_current_a\n")
        for x, i, t0 in mid_conv["codes"] + mid_conv["after"]:
            f.write(f"{t0 * 1e6:.3f},{x * 1e3:.4f},{i:.6e}\n")

    energies = [mm.energy_from_charge(r["charge"], VDD) for r in spread_rows]
    worst_energy = max(range(len(energies)), key=lambda k: energies[k])
    print(f"energy_nj = {energies[worst_energy] * 1e9:.5f}")
    print(f"mean_over_peak = {mm.mean_over_peak(full_pixel):.5f}")
    print(f"match_lsb = {abs(mm.worst(errors)):.3f}")
    print(f"dr_db = {mm.dynamic_range_db(1.0, noise_out['total_uv'] * 1e-6, LSB):.3f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"energy_mid_nj = {mm.energy_from_charge(mid['charge'], VDD) * 1e9:.5f}")
    print(f"energy_worst_at_code = {ideal(spread_rows[worst_energy]):.1f}")
    print(f"energy_pixel_convert_nj = "
          f"{mm.energy_from_charge(spread_rows[worst_energy]['pixel_charge'], VDD) * 1e9:.5f}")
    print(f"mean_over_peak_mid = {mm.mean_over_peak(mid_pixel):.5f}")
    print(f"peak_ua = {max(full_pixel) * 1e6:.4f}")
    print(f"match_misses = {misses}")
    print(f"codes_off_their_fall = {len(wrong)}")
    print(f"dense_check_lsb = {dense_check:.4f}")
    print(f"transfer_first_code = {first}")
    print(f"transfer_last_code = {last}")
    print(f"g = {sum(f['g'] for f in conv) / len(conv):.4f}")
    print(f"offset_lsb = {mid['code_at_fall'] - ideal(mid):.3f}")
    print(f"delay_us = {mid_conv['delay'] * 1e6:.4f}")
    print(f"decision_mv = {mid_conv['d_trip'] * 1e3:.4f}")
    print(f"c_int_ff = {mm.interpolate(fr['c_int_v'], fr['c_int'], 0.95) * 1e15:.2f}")
    print(f"noise_uv = {noise_out['total_uv']:.2f}")
    print(f"front_fit_lsb = {max(abs(p['fit_lsb']) for p in fr['pixels'][:-1] if p['vrst'] == VRST):.3f}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    for name, s in SPENT.items():
        print(f"# {name}: {s:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mm.MeasureError) as err:
        sys.exit(f"model: {err}")
