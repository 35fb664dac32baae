#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_meas  # noqa: E402

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LSB_V = 1.0 / 4096
PNG_LIMIT = 60_000
VIEW_BENCHES = {"model": "model", "logic": "RTL", "flow": "flow"}
READ_FILES = ["benches/include/kp_bias.spi", "benches/include/kp_sources.spi",
              "benches/include/kp_frame.spi", "netlist/kp_pixel.spice", "netlist/kp_column.spice",
              "netlist/kp_front.spice", "netlist/kp_sample.spice", "netlist/kp_comp.spice",
              "netlist/kp_mem.spice", "netlist/kp_colbit.spice"]
LEAVES = ["kp_front", "kp_sample", "kp_comp", "kp_mem", "kp_colbit"]


class Missing(Exception):
    pass


def need(path, what):
    if not Path(path).is_file():
        raise Missing(f"{what} is missing: {path}")
    return Path(path)


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value):
    value = float(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.6g}"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise Missing(f"not a plain SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def ohms(value):
    for unit, scale in (("GOhm", 1e9), ("MOhm", 1e6), ("kOhm", 1e3)):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Ohm"


def git(folder, *args, binary=False):
    run = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=not binary)
    if run.returncode != 0:
        err = run.stderr.decode(errors="replace") if binary else run.stderr
        raise Missing(f"git {' '.join(args)} failed in {folder}: {err.strip()}")
    return run.stdout


class Project:
    """The project's files at the commit of a run: the newest commit older than the run whose
    files equal every committed input that the run's report.json records."""

    def __init__(self, run, report):
        self.top = Path(git(run, "rev-parse", "--show-toplevel").strip())
        self.recorded = report.get("inputs", {})
        self.inputs = {path: digest for path, digest in self.recorded.items()
                       if not path.startswith("build/")}
        if not self.inputs:
            raise Missing(f"{run / 'report.json'} records no committed input files")
        made = (run / "report.json").stat().st_mtime
        digests, nearest = {}, None
        for line in git(self.top, "log", "--format=%H %ct", "-n", "400").splitlines():
            commit, when = line.split()
            if int(when) > made:
                continue
            listing = git(self.top, "ls-tree", "-r", commit, "--", *self.inputs)
            tree = {path: blob for blob, path in re.findall(r"^\d+ blob (\w+)\t(.+)$", listing,
                                                              re.M)}
            for blob in tree.values():
                if blob not in digests:
                    content = git(self.top, "cat-file", "blob", blob, binary=True)
                    digests[blob] = hashlib.sha256(content).hexdigest()
            differ = [path for path, digest in self.inputs.items()
                      if path not in tree or digests[tree[path]] != digest]
            if not differ:
                self.commit = commit
                return
            nearest = nearest or (commit[:7], differ)
        raise Missing(f"no commit of {self.top} older than the run in {run} has the files that "
                      f"its report.json records, so the run was made on uncommitted files"
                      + (f" ({', '.join(nearest[1])} differ from commit {nearest[0]})"
                         if nearest else ""))

    def text(self, path):
        return git(self.top, "show", f"{self.commit}:{path}")

    def defining(self, subckt):
        for path in sorted(self.inputs):
            if path.startswith("benches/include/") and re.search(
                    rf"^\.subckt {subckt}\b", self.text(path), re.M | re.I):
                return path
        raise Missing(f"no bench include that the run recorded defines {subckt}")

    @property
    def short(self):
        return self.commit[:7]


# figures of the run

def read_report(run):
    return json.loads(need(run / "report.json", "the run's report").read_text())


def read_values(run):
    values = {}
    with open(need(run / "spec" / "values.csv", "the run's figures")) as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)
    return values


def read_pending(text):
    reasons = {}
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("  ")
            reasons[key.strip()] = reason.strip()
    return reasons


def pending_reason(pending, name, key):
    if key in pending:
        return pending[key]
    for entry, reason in pending.items():
        if ":" not in entry and entry.split()[0] == name:
            return reason
    return "it is not on signoff/pending"


def view_of(bench, run):
    if bench in VIEW_BENCHES:
        return VIEW_BENCHES[bench]
    cells = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise Missing(f"bench {bench} left no cells.spice under {run / 'spec' / bench}")
    views = set()
    for path in cells:
        labels = dict(re.findall(r"^\* (\w+)(.*)$", path.read_text(), re.M))
        if "extracted" in labels.get("kp_pixel", ""):
            views.add("extracted")
        elif "kp_pixel" not in labels and {"kp_front", "kp_comp"} & set(labels):
            views.add("schematic")
        else:
            raise Missing(f"{path} holds neither the extracted kp_pixel nor the leaves")
    if len(views) != 1:
        raise Missing(f"bench {bench} ran on the extracted core at some corners and on the "
                      f"schematic at others")
    return views.pop()


def place(where):
    return re.sub(r"\s*\btemp=(\S+)", lambda m: (", " if m.start() else "") + f"{m.group(1)} C",
                  where)


def spread(rows, spec):
    entries = [(row["where"], float(row["value"])) for row in rows]
    low, typ, high = "", "", ""
    for where, value in entries:
        if where.split()[0].rstrip(",") == "tt" and "sample " not in where:
            rest = place(where[2:].lstrip(", "))
            typ = number(value) + (f" ({rest})" if rest else "")
    if len(entries) == 1:
        if not typ:
            where, value = entries[0]
            if "max" in spec:
                high = f"{number(value)} ({place(where)})"
            else:
                low = f"{number(value)} ({place(where)})"
        return low, typ, high
    values = [value for _, value in entries]
    if min(values) == max(values):
        return number(values[0]), typ, number(values[0])

    def cell(value):
        wheres = [where for where, v in entries if v == value]
        return number(value) + (f" ({place(wheres[0])})" if len(wheres) == 1 else "")

    return cell(min(values)), typ, cell(max(values))


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    return f"at least {number(low)}"


def characteristics(config, limits, values, report, run, pending):
    spec_check = report["checks"]["spec"]
    items = {item["name"]: item for item in spec_check["items"]}
    stretch = dict(re.findall(r"^stretch row (\S+), ([^:]+):", "\n".join(spec_check["notes"]),
                              re.M))
    goal_items = {item["name"]: item for item in report["checks"].get("goals", {}).get("items", [])}
    open_rows = []

    def row_of(spec):
        name = spec["name"]
        rows = values.get(name, [])
        if name in items:
            item = items[name]
            status = "met" if item["status"] == "pass" else "unmet" if rows else "not measured"
            reason = item.get("pending") or pending_reason(pending, name, f"kaipix:spec:{name}")
        elif spec.get("stretch") and name in stretch:
            phrase = stretch[name]
            status = "met" if phrase.startswith("met") else phrase.replace(" on the schematic", "")
            reason = pending_reason(pending, name, f"kaipix:spec:{name}")
        else:
            raise Missing(f"row {name} is not in the run's report, so the run is older than "
                          f"signoff/kaipix.toml")
        if status != "met":
            open_rows.append((name, status, reason))
        unit = rows[0]["unit"] if rows else spec.get("unit", "")
        low, typ, high = spread(rows, spec) if rows else ("", "", "")
        return [f"`{name}`", spec["about"], limit_text(spec), low, typ, high, unit,
                view_of(spec["figure"].split(".")[0], run), status]

    def goal_row(goal, terms):
        name = goal["figure"]
        checks = [goal_items.get(f"{name}/{side}") for side in ("min", "max") if side in goal]
        value = report["figures"].get(name)
        if value is not None and all(checks):
            status = "met" if all(c["status"] == "pass" for c in checks) else "unmet"
        else:
            status, value = "not measured", None
        if status != "met":
            open_rows.append((name, status,
                              pending_reason(pending, name, f"kaipix:goals:{name}")))
        corner = terms[0].rsplit("_", 1)[-1]
        bench = next(s["figure"] for s in limits["spec"] if s["name"] == terms[0]).split(".")[0]
        return [f"`{name}`", goal["value"].replace("spec.", ""), limit_text(goal), "", "",
                f"{number(value)} ({corner})" if value is not None else "", "",
                view_of(bench, run), status]

    specification = [row_of(s) for s in limits["spec"] if not s.get("stretch")]
    goals = [(g, re.findall(r"spec\.(\w+)", g["value"])) for g in limits.get("goal", [])]
    if goals:
        named = {term for _, terms in goals for term in terms}
        last = max(i for i, row in enumerate(specification) if row[0].strip("`") in named)
        specification[last + 1:last + 1] = [goal_row(g, terms) for g, terms in goals]
    tables = [("Rows of the specification", specification),
              ("Stretch rows", [row_of(s) for s in limits["spec"] if s.get("stretch")]),
              ("The project's own rows", [row_of(s) for s in config.get("spec", [])])]
    return tables, open_rows


# pins

PIN_ROLES = {
    ("kp_pixel", "VDD"): ("the pixel's own bench supply, VDDP", None),
    ("kp_pixel", "DET"): ("the detector, a current source with a {rshunt} shunt to DETCOM at "
                          "{vdetcom} V", "detector current"),
    ("kp_pixel", "VBDI"): ("bench source, the direct-injection device's gate bias", "{vbdi} V"),
    ("kp_pixel", "VRST"): ("bench source, the reset level", "V_TOP less {ped_mv} mV"),
    ("kp_pixel", "VAB"): ("bench source, the supply of the clamp's inverter", "{vab} V"),
    ("kp_pixel", "RAMP"): ("bench ramp", "V_TOP = {vtop} V, falling one LSB a code in convert"),
    ("kp_pixel", "VREF"): ("bench source, the comparator's reference", "VDD - {vrefdrop} V"),
    ("kp_pixel", "VBC"): ("bench source, the gate of the comparator's current limit",
                          "VDD - {vbcdrop} V"),
    ("kp_pixel", "BUS"): ("kp_column's Gray drivers while ENW, the pixel's read devices while "
                          "COLON", "VBL to VDDB, held near VCL in the read"),
    ("kp_column", "VDD"): ("the column's own bench supply, VDDC", None),
    ("kp_column", "VDDB"): ("the Gray-bus drive's own bench supply, VDDB", None),
    ("kp_column", "VBL"): ("bench source, the bus low level", "{vbl} V"),
    ("kp_column", "VCL"): ("bench source, the bus clamp level in the read", "{vcl} V"),
    ("kp_column", "VBP"): ("bench source, the column comparator's unit current",
                           "VDD - {vbpdrop} V"),
    ("kp_column", "G"): ("kp_seq through the row driver and row wire, the Gray code", "0 or VDD"),
    ("kp_column", "BUS"): ("its Gray drivers while ENW, the pixel's read devices while COLON",
                           "as kp_pixel's BUS"),
    ("kp_column", "OUT"): ("each bit's current comparator, read by kp_seq", "0 or VDD"),
}
SEQUENCER_LINES = {"RST_N", "AZ", "AD", "EN", "RLAT", "FORCE", "RD", "ENW", "COLON"}
SUPPLIES = {"VDD": ("supply", "VDD"), "VDDB": ("supply", "VDD"), "VSS": ("ground", "0 V")}
DIRECTIONS = {"I": "in", "O": "out", "B": "in/out"}


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt {cell}\b(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not match:
        raise Missing(f"no .subckt {cell}")
    return match.group(1).replace("\n+", " ").split()


def pin_groups(ports):
    groups = []
    for port in ports:
        match = re.fullmatch(r"([A-Z_]+?)(\d+)", port)
        stem = match.group(1) if match else port
        if groups and match and groups[-1][0] == stem:
            groups[-1][1].append(port)
        else:
            groups.append((stem, [port]))
    return [(stem, members[0] if len(members) == 1 else f"{members[0]}-{members[-1]}")
            for stem, members in groups]


def bench_params(project):
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*'?([^'\s$]+)",
                           project.text("benches/include/kp_bias.spi"), re.M))


def pins(project):
    bias = bench_params(project)
    sources = project.text("benches/include/kp_sources.spi")
    series = {node.lower(): spice_number(value) for node, value in re.findall(
        r"^R\w+\s+\w+_s\s+(\w+)\s+(\S+)",
        sources + project.text("benches/include/kp_frame.spi"), re.M)}
    shunt = re.search(r"^RSH\s+det\s+detcom\s+(\S+)", sources, re.M)
    if not shunt or "ped" not in bias:
        raise Missing("benches/include/kp_sources.spi has no shunt RSH, or kp_bias.spi no ped")
    fields = dict(bias, rshunt=ohms(spice_number(shunt.group(1))),
                  ped_mv=f"{spice_number(bias['ped']) * 1e3:g}")
    directions = {}
    for leaf in LEAVES:
        info = re.search(r"^\*\.PININFO (.*)$", project.text(f"netlist/{leaf}.spice"), re.M)
        if not info:
            raise Missing(f"netlist/{leaf}.spice has no PININFO line")
        for pin in info.group(1).split():
            name, kind = pin.rsplit(":", 1)
            directions[re.sub(r"\[.*\]|\d+$", "", name)] = DIRECTIONS[kind]
    table, fed = [], {}
    for cell in ("kp_pixel", "kp_column"):
        for stem, label in pin_groups(subckt_ports(project.text(f"netlist/{cell}.spice"), cell)):
            if stem in SUPPLIES:
                direction, level = SUPPLIES[stem]
            elif stem in directions:
                direction, level = directions[stem], ""
            else:
                raise Missing(f"pin {stem} of {cell} has no direction in the leaves' PININFO")
            role = PIN_ROLES.get((cell, stem))
            if role:
                driver, level = role[0], role[1] or level
            elif stem in SEQUENCER_LINES:
                driver, level = "kp_seq through the row driver and row wire", "0 or VDD"
            elif stem == "VSS":
                driver = "ground"
            else:
                raise Missing(f"pin {stem} of {cell} has no description in scripts/datasheet.py")
            if driver.startswith("bench"):
                if stem.lower() not in series:
                    raise Missing(f"no bench resistor feeds {stem} in the benches' includes")
                fed[label] = series[stem.lower()]
            try:
                driver = driver.format(**fields)
                level = level.format(**fields)
            except KeyError as err:
                raise Missing(f"benches/include/kp_bias.spi has no parameter {err}") from None
            table.append([label, cell, direction, level, driver])
    if len(set(fed.values())) == 1:
        return table, ohms(next(iter(fed.values())))
    for row in table:
        if row[0] in fed:
            row[4] += f", through {ohms(fed[row[0]])}"
    return table, None


def column_wire(project):
    wires = re.findall(r"^c\w*\s+BUS\d+\s+VSS\s+(\S+)", project.text("netlist/kp_column.spice"),
                       re.M | re.I)
    if len(wires) != 12 or len(set(wires)) != 1:
        raise Missing("netlist/kp_column.spice has not one wire capacitance on each of 12 lines")
    return f"{spice_number(wires[0]) * 1e12:g} pF"


# timing

def phases(project):
    rtl = project.text("logic/kp_seq.sv")

    def found(pattern, what):
        match = re.search(pattern, rtl)
        if not match:
            raise Missing(f"logic/kp_seq.sv at {project.short} has no {what}")
        return int(match.group(1))

    n = {key: found(rf"parameter int {key}\s*=\s*(\d+)", key)
         for key in ("N_RESET", "N_INT", "N_CONV")}
    lead = found(r"localparam int EN_LEAD\s*=\s*(\d+)", "EN_LEAD")
    cycles = {state: found(rf"{state}:\s*return 13'd(\d+)", f"length of {state}")
              for state in ("S_SAMPLE", "S_PED", "S_FORCE", "S_PARK", "S_READ")}
    last = n["N_CONV"] - 1
    rows = [
        ["reset", n["N_RESET"], 0, 1, 0, 0, 1, 0, 0, 0, 0, "V_TOP"],
        ["integrate", f"N_INT ({n['N_INT']} in the benches)", 1, 1, 0,
         f"0, then 1 in the last {lead}", 1, 0, 0, 0, 0, "V_TOP"],
        ["sample", cycles["S_SAMPLE"], 1, 0, "0, then 1", 1, 1, 0, "1, Gray 0", 0, 0, "V_TOP"],
        ["pedestal", cycles["S_PED"], 1, 0, 1, "0 in the first, then 1",
         "1 in the first 4, then 0", 0, "1, Gray 0", 0, 0, "V_TOP"],
        ["convert", n["N_CONV"], 1, 0, 1, 1, 0, 0, f"1, Gray 0 to {last}", 0, 0,
         "falls one LSB a code"],
        ["force", cycles["S_FORCE"], 1, 0, 1, 1, 0, 1, f"1, Gray {last}", 0, 0,
         "holds its last level"],
        ["park", cycles["S_PARK"], 1, 1, 0, 0, 0, 0, "1, Gray 0", 0, 0, "V_TOP"],
        ["read", cycles["S_READ"], 1, 1, 0, 0, 0, 0, 0, 1,
         f"0, then 1 in cycles 2 to {cycles['S_READ']}", "V_TOP"],
    ]
    return [[str(cell) for cell in row] for row in rows]


def log_figure(path, name):
    match = re.search(rf"^{name} = (\S+)$", need(path, "a bench's log").read_text(), re.M)
    if not match:
        raise Missing(f"{path} prints no {name}")
    return float(match.group(1))


def measured_timing(run, corners):
    def extremes(bench, log, name):
        found = {c: log_figure(run / "spec" / bench / c / log, name) for c in corners}
        low, high = min(found, key=found.get), max(found, key=found.get)
        return f"{number(found[low])} ({low})", f"{number(found[high])} ({high})"

    return [["WRT pulse width, ns", *extremes("window", "post.log", "wrt_width_ns"), "window"],
            ["Read margin, the capture edge less the last OUT edge after RD rises, ns",
             *extremes("frame", "command.log", "settle_ns"), "frame"]]


# model files

def read_par(path):
    par = {}
    for line in need(path, "the model's parameter file").read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            name, value = fields
            par[name] = float(value)
        except ValueError:
            raise Missing(f"{path} has a line that is not 'name value': {line}") from None
    return par


def par_value(par, name, path):
    if name not in par:
        raise Missing(f"{path} gives no {name}")
    return par[name]


def par_table(par, points, x, y, path):
    n = par_value(par, f"{points}_points", path)
    if n < 1 or n != int(n):
        raise Missing(f"{path}: {points}_points is not a count")
    xs = np.array([par_value(par, f"{x}[{k}]", path) for k in range(int(n))])
    ys = np.array([par_value(par, f"{y}[{k}]", path) for k in range(int(n))])
    if np.any(np.diff(xs) <= 0):
        raise Missing(f"{path}: {x} does not rise")
    return xs, ys


def retention(par, path):
    """The model's storage nodes over a hold: each falls from the level written at the droop rate
    of its present level (its table held at the ends), one table for the bus line low and one for
    it high, and a bit reads 1 where its read current exceeds the column's reference."""
    store = {"1": par_value(par, "store_high", path), "0": par_value(par, "store_low", path)}
    hold = np.linspace(0.0, 5e-3, 501)
    curves = {}
    for line in ("low", "high"):
        levels, droop = par_table(par, f"droop_{line}", f"droop_{line}_level", f"droop_{line}", path)
        for bit, level in store.items():
            v = [level]
            for dt in np.diff(hold):
                v.append(v[-1] - float(np.interp(v[-1], levels, droop)) * dt)
            curves[(bit, line)] = np.array(v)
    read_level, read_current = par_table(par, "read", "read_level", "read_current", path)
    above = read_current - par_value(par, "column_reference", path)
    flips = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    if len(flips) != 1:
        raise Missing(f"{path}: the read current crosses the column reference {len(flips)} times")
    k = flips[0]
    threshold = read_level[k] - above[k] * (read_level[k + 1] - read_level[k]) / (
        above[k + 1] - above[k])
    return {"store": store, "hold": hold, "curves": curves, "threshold": threshold}


def read_table(path, width, what):
    lines = [line for line in need(path, what).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise Missing(f"{path} holds no data")
    header = [name.strip() for name in lines[0].split(",")]
    if re.fullmatch(r"[-+0-9.eE]+", header[0]):
        raise Missing(f"{path} has no header line")
    try:
        data = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise Missing(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] < width:
        raise Missing(f"{path} needs {width} columns")
    return header, data


def microamps(header, path):
    match = re.search(r"_(ua|na|ma|a)$", header[1].lower())
    if not match:
        raise Missing(f"{path}: the current's header {header[1]} names no unit "
                      f"(_a, _ma, _ua or _na)")
    return {"a": 1e6, "ma": 1e3, "ua": 1.0, "na": 1e-3}[match.group(1)]


def axis_label(name):
    units = {"ua": "uA", "na": "nA", "ma": "mA", "a": "A", "us": "us", "ns": "ns", "s": "s",
             "mv": "mV", "v": "V", "lsb": "LSB"}
    match = re.fullmatch(r"(.*?)_(ua|na|ma|a|us|ns|s|mv|v|lsb)", name.lower())
    if match:
        return f"{match.group(1).replace('_', ' ')} ({units[match.group(2)]})"
    return name.replace("_", " ")


def transitions(ideal, code_at_fall):
    """INL of each code from the transfer's codes before rounding, with the model bench's own
    arithmetic (transition levels between its inputs, endpoint line)."""
    try:
        levels = model_meas.levels_from_fall(list(code_at_fall), list(ideal))
        first, last = min(levels), max(levels)
        _, _, step = model_meas.linearity(levels, first, last, "endpoint")
    except model_meas.MeasureError as error:
        raise Missing(f"the model's transfer gives no INL: {error}") from None
    offset = levels[first] - step * first
    codes = np.arange(first, last + 1)
    return codes, np.array([(levels[k] - (offset + step * k)) / step for k in codes])


def read_model(model, corners):
    data = {}
    header, transfer = read_table(model / "tt" / "transfer.csv", 3, "the model's transfer")
    data["transfer"] = transfer
    data["inl"] = transitions(transfer[:, 0], transfer[:, 2])
    data["match"] = {}
    for corner in corners:
        path = model / corner / "match.csv"
        if path.exists():
            data["match"][corner] = read_table(path, 4, "the model's match run")[1]
    if "tt" not in data["match"]:
        raise Missing(f"the model's match run is missing: {model / 'tt' / 'match.csv'}")
    for name, what in (("current", "the model's supply current over a ramp"),
                       ("crossing", "the extracted run's supply current at a crossing")):
        path = model / "tt" / f"{name}.csv"
        header, table = read_table(path, 2, what)
        # against the ramp's distance where the file gives it, else its first column; the
        # pixel's own current is the last column
        x = next((k for k, h in enumerate(header) if h.startswith("distance")), 0)
        data[name] = (axis_label(header[x]), table[:, x], np.abs(table[:, -1]) *
                      microamps([header[0], header[-1]], path))
    path = model / "ff" / "kp_model_ff.par"
    data["droop"] = retention(read_par(path), path)
    return data


def fpn_codes(run, limits):
    samples = next(s for s in limits["spec"] if s["name"] == "fpn")["samples"]
    return np.array([log_figure(run / "spec" / "fpn" / f"tt_sample_{k}" / "post.log", "code")
                     for k in range(1, samples + 1)])


# plots

def save(fig, path):
    fig.savefig(path, dpi=80, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        print(f"datasheet: {shown(path)} is {size // 1000} kB, over {PNG_LIMIT // 1000} kB",
              file=sys.stderr)


def tidy(*axes):
    for axis in axes:
        axis.grid(lw=0.3)
        axis.tick_params(labelsize=8)
        axis.title.set_size(9)


def plot_transfer(data, out):
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), constrained_layout=True)
    ideal, code = data["transfer"][:, 0], data["transfer"][:, 1]
    order = np.argsort(ideal)
    tt = data["match"]["tt"]
    axes[0].plot(ideal[order], (code - ideal)[order], lw=0.4, color="0.5", label="model")
    axes[0].plot(tt[:, 1], tt[:, 2] - tt[:, 1], "o", color="C3", label="transistors")
    axes[0].plot(tt[:, 1], tt[:, 3] - tt[:, 1], "s", mfc="none", color="C0",
                 label="model, same inputs")
    axes[0].set(xlabel="ideal code", ylabel="code less ideal (LSB)", xlim=(0, 4096),
                title="model and extracted core, tt")
    axes[0].legend(fontsize=7)
    codes, inl = data["inl"]
    axes[1].plot(codes, inl, lw=0.6, color="C0")
    axes[1].set(xlabel="code", ylabel="INL (LSB)", xlim=(0, 4096), title="model INL, tt")
    for corner, match in data["match"].items():
        axes[2].plot(match[:, 1], match[:, 2] - match[:, 3], "o", ms=4, label=corner)
    for bound in (-2, 2):
        axes[2].axhline(bound, color="0.6", ls="--", lw=0.8)
    axes[2].set(xlabel="ideal code", ylabel="transistor less model (LSB)", xlim=(0, 4096),
                title="extracted core less model, each corner")
    axes[2].legend(fontsize=7, ncol=len(data["match"]))
    tidy(*axes)
    save(fig, out / "transfer.png")


def plot_current(data, out):
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 2.8), constrained_layout=True)
    for axis, name, color, title in ((axes[0], "current", "C0", "model, whole ramp, tt"),
                                     (axes[1], "crossing", "C3", "extracted core, crossing, tt")):
        label, x, current = data[name]
        axis.semilogy(x, current, lw=0.6, color=color)
        axis.set(xlabel=label, ylabel="pixel supply current (uA)", title=title)
    tidy(*axes)
    save(fig, out / "current.png")


def plot_fpn(codes, out):
    fig, axis = plt.subplots(figsize=(4.8, 2.6), constrained_layout=True)
    low, high = int(codes.min()) // 4 * 4, int(codes.max()) // 4 * 4 + 8
    axis.hist(codes, bins=np.arange(low, high, 4), color="C0", edgecolor="white")
    axis.set(xlabel="midscale code of a mismatch sample", ylabel="samples",
             title="extracted core, tt")
    tidy(axis)
    save(fig, out / "fpn.png")


def plot_droop(droop, out):
    hold = droop["hold"]
    fig, axis = plt.subplots(figsize=(4.8, 2.8), constrained_layout=True)
    for (bit, line), curve in droop["curves"].items():
        axis.plot(hold * 1e3, curve,
                  color="C3" if bit == "1" else "C0", ls="-" if line == "low" else "--",
                  label=f"stored {bit}, bus line {line}")
    axis.axhline(droop["threshold"], color="0.3", ls=":", lw=1.0, label="read threshold")
    for ms in (1, 4):
        axis.axvline(ms, color="0.7", lw=0.6)
    axis.set(xlabel="hold (ms)", ylabel="storage node (V)", xlim=(0, 5), title="model, ff")
    axis.legend(fontsize=7, loc="center right")
    tidy(axis)
    save(fig, out / "droop.png")


# document

def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"resistors {res}, capacitors {cap}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


DIAGRAM = """\
```
 detector: I_det, shunt   RAMP           VREF            kp_seq: phases, G[11:0], word
        |                   |              |                 |                       ^
   DET -+- kp_front --INT-- kp_sample --VX-+- kp_comp --WRT--> kp_mem --BUS[11:0]-- kp_column --OUT[11:0]
        DI device, reset,   AD: RAMP->INT     pulse comparator,  twelve 3T bits     twelve kp_colbit: Gray
        clamp, C_MOS, C_S   AZ: VX->VREF      NOR latch,                            driver, current
                                              one-shot WRT                          comparator
```"""


def document(ctx, layout_link):
    project, layout_project = ctx["project"], ctx["layout_project"]
    commits = (f"both made on commit {project.short}" if layout_project.short == project.short
               else f"made on commits {project.short} and {layout_project.short}")
    corners = ctx["corners"]
    vdd = [c["vdd"] for c in corners]
    temp = [c["temp"] for c in corners]
    text = [
        "# Kaipix datasheet", "",
        f"scripts/datasheet.py (`make datasheet`) writes this file from the sign-off runs in "
        f"{shown(ctx['run'])} and {shown(ctx['layout_run'])}, {commits}. A run's commit is the "
        f"newest one older than the run whose files equal the committed inputs that the run "
        f"recorded ({len(project.inputs)} and {len(layout_project.inputs)} files). The model's "
        f"curves come from the model bench's runs in {shown(ctx['model'])} at "
        f"{words(ctx['model_corners'])}. Edit the script and rerun it, not this file.",
        "", "## Design", "",
        "Kaipix is a SKY130 hard IP for an infrared digital-pixel readout. A pixel integrates its "
        "detector's current through a direct-injection stage and converts the integrated voltage "
        "with an in-pixel 12-bit single-slope ADC, 1.0 V of integration swing in 4096 Gray codes "
        f"of 200 ns from a 5 MHz clock. One LSB is {LSB_V * 1e6:.2f} uV of integration swing. The "
        "pulse comparator draws current only while the ramp nears the integrated voltage, and its "
        "one write pulse latches the Gray bus into twelve 3T dynamic bits. The column reads the "
        "stored word in current mode, and the sequencer kp_seq captures it as a binary word.",
        "", DIAGRAM, "",
        "C_S sits between INT, its bottom plate, and VX. While AZ holds VX at VREF, the pixel "
        "integrates on C_MOS and C_S together. Then AZ opens, AD drives INT with the ramp, and the "
        "comparator trips when the ramp passes the integrated voltage, whatever the coupling of "
        "C_S to VX. The code is therefore (V_TOP - V_INT)/LSB plus the comparator's offset. Reset "
        f"leaves INT a pedestal of {ctx['pedestal']} codes below V_TOP. A dark pixel reads above "
        "it by the comparator's offset and by the charge that the detector's shunt draws through "
        "the DI device, which grows with the integration time. An over-range pixel writes the "
        "last code in the force phase.",
        "",
        f"The pixel core (kp_front, kp_sample, kp_comp and kp_mem) is drawn as one Magic cell, "
        f"kp_pixel, and extracted flat. It covers {number(ctx['area'])} um2. Its own sign-off run "
        f"ended {ctx['layout_verdict']}. DRC found {ctx['drc']}, LVS found that {ctx['lvs']}, "
        f"and the largest coupling from a Gray bus line to VX in the extraction is "
        f"{ctx['bus_vx']} fF ({ctx['bus_vx_limit']}). The column, twelve kp_colbit with "
        f"{ctx['column_wire']} of wire a bus line, stays schematic.",
        "", "## Pins", "",
        "The benches give each pin the level below (benches/include/kp_bias.spi and "
        "kp_sources.spi). "
        + (f"Every bench source and the ramp feed their pin through {ctx['series']}. "
           if ctx["series"] else "")
        + "Every sequencer line reaches the pixel and column through a row driver and the row "
        f"wire's RC (kp_rowline in {ctx['rowline']}).",
        "", table(["Pin", "Block", "Direction", "Level", "Driven by"], ctx["pins"]), "",
        "## Operating conditions", "",
        f"Kaipix runs from {number(min(vdd))} to {number(max(vdd))} V over {number(min(temp))} to "
        f"{number(max(temp))} C. Every row is simulated at the corners below that it names.",
        "", table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                  [[c["name"], c["process"], number(c["vdd"]), number(c["temp"]),
                    passives(c)] for c in corners]), "",
        "## Electrical characteristics", "",
        "Every figure is the sign-off run's. Min and max are taken over the corners or mismatch "
        "samples that the row runs at, with the corner or sample in brackets where only one "
        "gives it, and typ is the figure at tt. The view says what was simulated. Extracted means "
        "the drawn pixel core, extracted flat, with the column's schematic where the bench holds "
        "the column. Schematic means the "
        "leaves' schematics, for the noise deck, which drives INT and VX directly. Model means "
        "the real-number model, RTL the sequencer in Icarus, and flow the stock OpenROAD flow. "
        "The noise row is an estimate from .noise plus kT/C.",
    ]
    header = ["Row", "Quantity", "Limit", "Min", "Typ (tt)", "Max", "Unit", "View", "Status"]
    for title, rows in ctx["tables"]:
        if rows:
            text += ["", f"### {title}", "", table(header, rows)]
    if ctx["open_rows"]:
        text += ["", "### Rows not met", "",
                 "These rows are not met yet. Each reason is the one on signoff/pending.", ""]
        for name, status, reason in ctx["open_rows"]:
            text.append(f"- `{name}`, {status}. {reason[0].upper()}{reason[1:].rstrip('.')}.")
    text += [
        "", "## Timing", "",
        "kp_seq runs each frame in the phases below, one clock cycle a code. Each line's level "
        "changes on the clock edge that enters its phase.",
        "", table(["Phase", "Cycles", "RST_N", "AZ", "AD", "EN", "RLAT", "FORCE", "ENW, G",
                   "COLON", "RD", "Ramp"], ctx["phases"]), "",
        "EN rises in the last cycles of integrate, earlier than the 2 cycles before AZ opens that "
        "the plan gave it. Parked, the comparator's tail node has no DC path, and on the "
        "extracted core it must settle before AZ opens, or its motion couples into VX through "
        "the input device's gate (design notes, note 53). FORCE sets every latch not yet set. "
        "kp_seq captures OUT at the end of read cycle 5, four cycles after RD rises.",
        "", table(["Measured", "Min", "Max", "Bench"], ctx["timing"]), "",
        "## Plots", "", "### Transfer and INL", "",
        "![model transfer, INL and transistor codes](transfer.png)", "",
        "The top panel is the model's transfer at tt over all 4096 codes, as code less ideal "
        "code, with the transistor codes of the model bench's match run (the whole chain on the "
        "extracted core) and the model's codes at the same inputs. The middle panel is the "
        "model's INL, each code transition against a least-squares line through all but the "
        "first and last. The bottom panel is each transistor code less the model's code at "
        f"{words(ctx['match_corners'])}, against the bounds of the model_match row.",
        "", "### Supply current", "", "![pixel supply current](current.png)", "",
        "The pixel's supply current over one whole ramp from the model (left), and around one "
        "crossing from the extracted core (right), both at tt. The comparator draws its current "
        "only near the crossing, and the latch cuts both stages once it fires. The rows "
        "current_before, current_after and mean_over_peak bound this window.",
        "", "### Fixed-pattern spread", "", "![FPN histogram](fpn.png)", "",
        f"The midscale codes of the fpn bench's {ctx['samples']} mismatch samples at tt, one "
        "input for all, in bins of 4 codes. The fpn row gives their sigma.",
        "", "### Retention", "", "![stored-level droop](droop.png)", "",
        "The storage node of a stored 1 and a stored 0 against hold time at ff, with its bus "
        "line held low or high, as the model computes it from its ff parameters. The node leaves "
        "the level written at that level's droop rate, and a bit reads 1 above the dotted level, "
        "where its read current exceeds the column's reference. The retention rows read a stored "
        "word on the extracted core after 1 ms and 4 ms.",
        "", "### Layout", "", f"![layout of kp_pixel]({layout_link})", "",
        "The drawn pixel core, as `make layout` draws it.",
    ]
    return "\n".join(text) + "\n"


def build(run, model_run, out):
    report = read_report(run)
    values = read_values(run)
    project = Project(run, report)
    for path in READ_FILES:
        if path not in project.inputs:
            raise Missing(f"the run's report.json records no {path}")
    config = tomllib.loads(project.text("signoff/kaipix.toml"))
    limits = tomllib.loads(project.text(config["include"]))
    pending = read_pending(project.text("signoff/pending"))
    corners = limits["corner"]
    names = [c["name"] for c in corners]

    layout_run = run.parent / "kp_pixel"
    layout_report = read_report(layout_run)
    layout_project = Project(layout_run, layout_report)
    layout_values = read_values(layout_run)
    core = "build/layout/kp_pixel.mag"
    if project.recorded.get(core) != layout_report["inputs"].get(core):
        raise Missing(f"{shown(run)} and {shown(layout_run)} simulated different drawings of "
                      f"kp_pixel")
    area = layout_report["figures"].get("kp_pixel.area_um2")
    bus_vx = [float(r["value"]) for r in layout_values.get("bus_vx", [])]
    if area is None or not bus_vx:
        raise Missing(f"{layout_run} has no kp_pixel.area_um2 or no bus_vx row")
    bus_spec = next(s for s in tomllib.loads(layout_project.text("signoff/kp_pixel.toml"))["spec"]
                    if s["name"] == "bus_vx")

    def check_text(name):
        items = layout_report["checks"].get(name, {}).get("items", [])
        if len(items) != 1:
            raise Missing(f"{layout_run / 'report.json'} has no single {name} item")
        return items[0]["text"]

    model = model_run / "spec" / "model"
    if not model.is_dir():
        raise Missing(f"the model bench's runs are missing: {model}")
    model_data = read_model(model, names)
    layout_png = need(ROOT / "doc" / "layout.png", "the layout plot (make layout)")
    codes = fpn_codes(run, limits)
    tables, open_rows = characteristics(config, limits, values, report, run, pending)
    phase_rows = phases(project)
    pin_table, series = pins(project)
    pedestal = round(spice_number(bench_params(project)["ped"]) / LSB_V)
    ctx = {
        "run": run, "layout_run": layout_run, "model": model, "project": project,
        "layout_project": layout_project, "corners": corners,
        "model_corners": [c for c in names if (model / c).is_dir()],
        "match_corners": list(model_data["match"]), "area": area,
        "layout_verdict": layout_report["verdict"], "drc": check_text("drc"),
        "lvs": check_text("lvs"), "bus_vx": number(max(bus_vx)),
        "bus_vx_limit": f"{limit_text(bus_spec)} {bus_spec.get('unit', '')}".strip(),
        "pins": pin_table, "series": series, "rowline": project.defining("kp_rowline"),
        "pedestal": pedestal, "column_wire": column_wire(project), "tables": tables,
        "open_rows": open_rows, "phases": phase_rows, "timing": measured_timing(run, names),
        "samples": len(codes),
    }
    document_text = document(ctx, os.path.relpath(layout_png, out))

    out.mkdir(parents=True, exist_ok=True)
    plot_transfer(model_data, out)
    plot_current(model_data, out)
    plot_fpn(codes, out)
    plot_droop(model_data["droop"], out)
    (out / "datasheet.md").write_text(document_text)
    print(f"datasheet: wrote {shown(out / 'datasheet.md')} from {shown(run)}, commit "
          f"{project.short}")


def main():
    parser = argparse.ArgumentParser(
        description="Write doc/datasheet.md and its plots from a sign-off run of "
                    "signoff/kaipix.toml and its sibling kp_pixel run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "kaipix"),
                        help="sign-off run folder (default build/signoff/kaipix)")
    parser.add_argument("--model", help="run folder holding spec/model/<corner>/ (default RUN)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="output folder (default doc)")
    args = parser.parse_args()
    run = Path(args.run).resolve()
    try:
        build(run, Path(args.model).resolve() if args.model else run, Path(args.out).resolve())
    except Missing as err:
        sys.exit(f"datasheet: {err}")


if __name__ == "__main__":
    main()
