#!/usr/bin/env python3
"""Loop gain and phase margin of the INT clamp and the column's bus clamp."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_margin  # noqa: E402

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FULL_SCALE = 15.6e-9          # 1.0 V on 0.78 pF in 250 codes of 200 ns
# The clamp's operating points: once INT reaches the clamp it carries whatever the detector gives
# until the next reset, from no photocurrent (the shunt alone) to a hundred times full scale.
CLAMP_POINTS = (("0na", 0.0), ("0p3na", 0.3e-9), ("1na", 1e-9), ("4na", 4e-9),
                ("1x", FULL_SCALE), ("10x", 10 * FULL_SCALE), ("100x", 100 * FULL_SCALE))


def subckts(text):
    """Name -> (first line index, last line index) of each .subckt block."""
    out, name, start = {}, None, 0
    lines = text.splitlines()
    for k, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, start = line.split()[1], k
        elif low.startswith(".ends") and name:
            out[name.lower()] = (start, k)
            name = None
    return out


# Middlebrook's double injection where the loop passes one node: a 0 V source between the
# driving side and the loaded side, and a current source into the driving side; one .ac run with
# each at 1 gives Tv = -V(driver)/V(load), Ti = -I(driver side)/I(load side) and
# T = (Tv Ti - 1)/(Tv + Ti + 2), with the loading on both sides of the break kept. The probe goes
# into the cell's netlist as signoff gives it, so a drawn cell's extraction is probed the same way.
def devices(text, cells):
    """The first present cell of `cells`, its lines, and each MOS device line inside it."""
    lines = text.splitlines()
    blocks = subckts(text)
    cell = next((c for c in cells if c.lower() in blocks), None)
    if cell is None:
        sys.exit(f"stability: none of {cells} in the netlist")
    start, end = blocks[cell.lower()]
    found = []
    for k in range(start + 1, end):
        tok = lines[k].split()
        if len(tok) >= 6 and tok[0][0] in "xXmM" and re.search(r"[np]fet", tok[5], re.I):
            found.append((k, tok))
    return cell, lines, found


def ends(net, suffix):
    return re.search(rf"(^|[_./]){suffix}$", net, re.I) is not None


def break_gate(text, cells, gate, tied, tag):
    """The probe at the gate of the one MOS device whose gate net ends in `gate` and one of whose
    channel ends ends in `tied`; returns the text, the cell, and the driving and loaded nodes."""
    cell, lines, found = devices(text, cells)
    hits = [(k, tok) for k, tok in found if ends(tok[2], gate) and (ends(tok[1], tied) or ends(tok[3], tied))]
    if len(hits) != 1:
        sys.exit(f"stability: {len(hits)} devices in {cell} with gate {gate} on {tied}; need one")
    k, tok = hits[0]
    g = tok[2]
    tok[2] = f"{g}_{tag}"
    lines[k] = " ".join(tok)
    lines.insert(k + 1, f"v{tag} {g}_{tag} {g} dc 0 ac 0")
    lines.insert(k + 2, f"i{tag} 0 {g} dc 0 ac 0")
    return "\n".join(lines) + "\n", cell, g, f"{g}_{tag}"


def break_output(text, cells, out, gate, tag):
    """The probe at the output of the stage whose devices have their gates on a net ending in
    `gate` and a channel end on a net ending in `out`: those ends move to a node of their own, so
    that every device driven from `out` stays on the loaded side. Returns as break_gate."""
    cell, lines, found = devices(text, cells)
    hits = [(k, tok) for k, tok in found if ends(tok[2], gate) and (ends(tok[1], out) or ends(tok[3], out))]
    if not hits:
        sys.exit(f"stability: no device in {cell} with gate {gate} drives {out}")
    net = next(t for t in hits[0][1][1:4:2] if ends(t, out))
    for k, tok in hits:
        for j in (1, 3):
            if tok[j] == net:
                tok[j] = f"{net}_{tag}"
        lines[k] = " ".join(tok)
    k = hits[-1][0]
    lines.insert(k + 1, f"v{tag} {net} {net}_{tag} dc 0 ac 0")
    lines.insert(k + 2, f"i{tag} 0 {net}_{tag} dc 0 ac 0")
    return "\n".join(lines) + "\n", cell, f"{net}_{tag}", net


def loop_gain(tv_rows, ti_rows):
    """T from the two injections; rows are (f, V(driver), V(gate), I(probe))."""
    out = []
    for (f, vd, vg, _), (f2, _, _, ip) in zip(tv_rows, ti_rows):
        if f != f2:
            sys.exit("stability: the two injections swept different frequencies")
        tv = -vd / vg
        # of the current injected into the driver node, -ip flows on to the gate side
        ti = (1 + ip) / (-ip)
        out.append((f, (tv * ti - 1) / (tv + ti + 2)))
    return out


def read_rows(path):
    rows = []
    for line in open(path):
        v = [float(x) for x in line.split()]
        if len(v) != 9:
            sys.exit(f"stability: unexpected row in {path}")
        rows.append((v[0], complex(v[1], v[2]), complex(v[4], v[5]), complex(v[7], v[8])))
    return rows


def run(name, netlist, body, path, tag, driver, load, points):
    """One deck: for each operating point (a list of control lines), op, then both injections.
    `path` is the probed cell's instance path (xpix.xfront.), `tag` the probe's name, `driver`
    and `load` the nodes on either side of it."""
    fdir = os.path.join(DIR, name)
    os.makedirs(fdir, exist_ok=True)
    with open(os.path.join(fdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(fdir, "cells.spice"), "w") as f:
        f.write(netlist)
    vsrc, isrc = f"v.{path}v{tag}", f"i.{path}i{tag}"
    probes = f"v({path}{driver}) v({path}{load}) i({vsrc})"
    ctl = []
    for k, setup in enumerate(points):
        ctl += setup + [
            f"alter @{vsrc}[acmag] = 1", f"alter @{isrc}[acmag] = 0",
            "ac dec 20 10 100G", f"wrdata v{k}.txt {probes}",
            f"alter @{vsrc}[acmag] = 0", f"alter @{isrc}[acmag] = 1",
            "ac dec 20 10 100G", f"wrdata i{k}.txt {probes}",
            "destroy all",
        ]
    deck = (f"kaipix stability {name}\n.include {HEADER}\n.include cells.spice\n" + body
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    with open(os.path.join(fdir, "loop.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(fdir, "loop.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=fdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(fdir, "loop.log")).read()
    if rc != 0 or re.search(r"^(error|.*singular matrix|.*timestep too small)", text, re.M | re.I):
        sys.exit(f"stability: ngspice failed on {name}; see {fdir}/loop.log")
    for m in re.finditer(r"^(\w+_int_v) = (\S+)$", text, re.M):
        print(f"{m.group(1)} = {float(m.group(2)):.4f}")
    margins = []
    for k in range(len(points)):
        t = loop_gain(read_rows(os.path.join(fdir, f"v{k}.txt")), read_rows(os.path.join(fdir, f"i{k}.txt")))
        out = os.path.join(fdir, f"loop{k}.txt")
        with open(out, "w") as f:
            for fr, g in t:
                f.write(f"{fr:.8e} {g.real:.10e} {g.imag:.10e}\n")
        try:
            rows = loop_margin.read_loop(out)
            pm, fc = loop_margin.margin(rows)
        except loop_margin.LoopError as err:
            sys.exit(f"stability: {name} point {k}: {err}")
        margins.append((pm, fc, abs(rows[0][1])))
    return margins


def bench_text(name):
    out = []
    for line in open(os.path.join(ROOT, "benches", "include", name)):
        if not line.lstrip().startswith(".include"):
            out.append(line)
    return "".join(out)


def storage_node(text):
    """Bit 0's storage node as ngspice names it under xpix: inside kp_mem, or a flat cell's net."""
    blocks = subckts(text)
    if "kp_mem" in blocks:
        return "xpix.xmem.sn0"
    start, end = blocks["kp_pixel"]
    for line in text.splitlines()[start:end]:
        for tok in line.split()[1:]:
            if re.search(r"(^|[_./])sn0$", tok, re.I):
                return f"xpix.{tok}"
    sys.exit("stability: bit 0's storage node not found in kp_pixel")


def main():
    base = open(NETLIST).read()
    levels = ""
    if "kp_pixel" not in subckts(base):
        levels += f".include {ROOT}/netlist/kp_pixel.spice\n"
    levels += f".include {ROOT}/netlist/kp_column.spice\n"
    head = (bench_text("kp_bias.spi") + PARAMS + bench_text("kp_sources.spi") + levels
            + bench_text("kp_pixel_chain.spi") + bench_text("kp_chain.spi"))

    # clamp: integrate phase, reset off, AZ on, comparator parked, bus lines driven to VBL; broken
    # at the inverter's output, since both the follower and the keep-alive switch hang on CG
    net, cell, drv, g = break_output(base, ["kp_front", "kp_pixel"], "CG", "INT", "clamp")
    inner = "xpix.xfront." if cell == "kp_front" else "xpix."
    points = [[f"alter @idet[dc] = {i:.4e}", "op", f"let int{k} = v(xpix.int)",
               f'echo "clamp_{n}_int_v = $&int{k}"'] for k, (n, i) in enumerate(CLAMP_POINTS)]
    # start the operating point near the clamp level: from elsewhere the device models stray
    # out of range (a cosh overflow) before gmin stepping recovers
    start = f".nodeset v(xpix.int)=0.38 v({inner}{g})={{vab - 0.3}}\n"
    body = head + controls(rd=0, enw=1, colon=0) + start
    clamp = run("clamp", net, body, inner, "clamp", drv, g, points)

    # column: read phase, bit 0 holding a stored 0 and a stored 1
    net, cell, g, load = break_gate(base, ["kp_colbit"], "GC", "BUS", "column")
    inner = "xcol.xbit0."
    points = [["alter @vsn[dc] = $&vbl_c", "op"], ["alter @vsn[dc] = $&sn1", "op"]]
    body = head + controls(rd=1, enw=0, colon=1) + STORED.replace("SN0", storage_node(base))
    col = run("column", net, body, inner, "column", g, load, points)

    names = [f"clamp_{n}" for n, _ in CLAMP_POINTS] + ["column_read0", "column_read1"]
    for n, (pm, fc, t0) in zip(names, clamp + col):
        print(f"{n}_pm_deg = {pm:.3f}")
        print(f"{n}_f_cross_hz = {fc:.5g}")
        print(f"{n}_dc_gain = {t0:.4g}")
    print(f"min_pm_deg = {min(m[0] for m in clamp + col):.3f}")


def controls(rd, enw, colon):
    """Sequencer lines held at one phase's levels; the ramp at V_TOP."""
    level = lambda on: "{vdd}" if on else "0"
    lines = ["VRAMPs ramp_s 0 {vtop}", "RRAMP ramp_s ramp 1k", "VRSTN rst_n 0 {vdd}",
             "VAZ az 0 {vdd}", "VAD ad 0 0", "VEN en 0 0", "VRLAT rlat 0 {vdd}", "VFORCE force 0 0",
             f"VRD rd 0 {level(rd)}", f"VENW enw 0 {level(enw)}", f"VCOLON colon 0 {level(colon)}"]
    lines += [f"VG{k} g{k} 0 0" for k in range(12)]
    return "\n".join(lines) + "\n"


PARAMS = """
.param vrst_v = 'vtop - ped'
.param idet = 0
.param sn1 = 'vdd - 0.7'
.csparam sn1 = {sn1}
.csparam vbl_c = {vbl}
"""

# a stored bit has no DC path: its node is held at its level through 1 TOhm, which floats it at
# every frequency of the sweep as in the read; a stored 1 is VDD less the write nfet's threshold
STORED = """
VSN sn 0 0.3
RSN sn SN0 1T
"""

if __name__ == "__main__":
    main()
