#!/usr/bin/env python3
"""The pixel's integration at the lowest supply against the highest, at the corner's devices and
temperature.

Five drawn pixels (the extracted core) go through reset (10 cycles) and an integration of 250
cycles (50 us), as the phase table gives it: RST_N, AZ and RLAT high, AD, EN, FORCE and RD low,
RAMP at V_TOP, VRST at V_TOP less the pedestal. Each has its own detector, a current source with
1 GOhm to DETCOM, at 0, 1, 4, 7.8 and 15.6 nA (full scale). The deck runs once at 1.6 V and once
at 1.98 V. A pixel's swing is (V_TOP - V(INT))/LSB at the end of the integration, less the swing
of the dark pixel (0 nA) at the same supply, so that what the off switches and the reset's charge
add alike at every current drops out; what is left is what the detector current integrated.

Prints, for each current, ratio_<n>na = swing at 1.6 V over swing at 1.98 V, and swing_dev_pct, the
largest |ratio - 1| in percent. Also dark_16_lsb and dark_198_lsb, the dark pixel's swing at each
supply (negative: INT rose above its reset level).
"""
import os
import re
import subprocess
import sys

DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SUPPLIES = (("16", 1.6), ("198", 1.98))          # the specification's supply range
FULL_SCALE = 15.6e-9                              # 1.0 V on 0.78 pF in 250 codes of 200 ns
CURRENTS = (("0", 0.0), ("1", 1e-9), ("4", 4e-9), ("7p8", FULL_SCALE / 2), ("15p6", FULL_SCALE))
LSB = 1.0 / 4096
VTOP = 1.45
PED = 11.7e-3
T_RESET = 2e-6                                    # 10 cycles of 200 ns
T_INT = 50e-6                                     # 250 cycles


def deck(vdd):
    head = open(HEADER).read()
    if not re.search(r"^\.param vdd\s*=", head, re.M | re.I):
        sys.exit("supply: the corner's header sets no vdd parameter")
    head = re.sub(r"^\.param vdd\s*=.*$", f".param vdd={vdd}", head, flags=re.M | re.I)
    t_end = T_RESET + T_INT
    rst = f"pwl(0 0 {T_RESET:.4g} 0 {T_RESET + 2e-9:.6g} {{vdd}})"
    lines = [f"kaipix supply: integration at {vdd} V", head, f".include {NETLIST}",
             f".param vtop={VTOP} ped={PED}",
             "VDDP vddp 0 {vdd}",
             # bench sources, each through 1 kOhm as the architecture gives them
             "VRAMP ramp_s 0 {vtop}", "RRAMP ramp_s ramp 1k",
             "VVRST vrst_s 0 {vtop - ped}", "RVRST vrst_s vrst 1k",
             "VVBDI vbdi_s 0 0.6", "RVBDI vbdi_s vbdi 1k",
             "VVAB vab_s 0 1.15", "RVAB vab_s vab 1k",
             "VVREF vref_s 0 {vdd - 1.2}", "RVREF vref_s vref 1k",
             "VVBC vbc_s 0 {vdd - 1.2}", "RVBC vbc_s vbc 1k",
             "VDETCOM detcom 0 0.16",
             # the phase lines: reset, then integrate
             f"VRSTN rstn_s 0 {rst}", "RRSTN rstn_s rst_n 1k",
             "VAZ az_s 0 {vdd}", "RAZ az_s az 1k",
             "VRLAT rlat_s 0 {vdd}", "RRLAT rlat_s rlat 1k",
             "VAD ad 0 0", "VEN en 0 0", "VFORCE force 0 0", "VRD rd 0 0",
             # idle bus lines at the bus low level
             "VBL vbl 0 0.3"]
    for name, cur in CURRENTS:
        lines += [f"IDET{name} det{name} detcom {cur:.6e}", f"RSH{name} det{name} detcom 1G",
                  f"XPIX{name} vddp 0 det{name} vbdi vrst rst_n vab ramp vref vbc az ad en rlat force rd "
                  + " ".join(["vbl"] * 12) + " kp_pixel"]
    lines += [f".tran 20n {t_end + 0.2e-6:.6g}", ".control", "run"]
    for name, _ in CURRENTS:
        lines.append(f"meas tran v{name} find v(xpix{name}.int) at={t_end:.6g}")
        lines.append(f"echo \"v_int_{name} = $&v{name}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(tag, vdd):
    fdir = os.path.join(DIR, f"vdd{tag}")
    os.makedirs(fdir, exist_ok=True)
    with open(os.path.join(fdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(fdir, "supply.sp"), "w") as f:
        f.write(deck(vdd))
    with open(os.path.join(fdir, "supply.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=fdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(fdir, "supply.log")).read()
    if rc != 0 or re.search(r"^(error|.*singular matrix|.*timestep too small)", text, re.M | re.I):
        sys.exit(f"supply: ngspice failed at {vdd} V; see {fdir}/supply.log")
    out = {}
    for name, _ in CURRENTS:
        m = re.search(rf"^v_int_{name} = (\S+)$", text, re.M)
        if not m:
            sys.exit(f"supply: no V(INT) for {name} nA at {vdd} V; see {fdir}/supply.log")
        out[name] = float(m.group(1))
    return out


def main():
    swing = {}
    for tag, vdd in SUPPLIES:
        v = run(tag, vdd)
        swing[tag] = {n: (VTOP - v[n]) / LSB for n in v}
        print(f"dark_{tag}_lsb = {swing[tag]['0']:.2f}")
    worst = 0.0
    for name, _ in CURRENTS[1:]:
        low = swing["16"][name] - swing["16"]["0"]
        high = swing["198"][name] - swing["198"]["0"]
        if high <= 0:
            sys.exit(f"supply: no swing at 1.98 V for {name} nA")
        ratio = low / high
        print(f"ratio_{name}na = {ratio:.4f}")
        worst = max(worst, abs(ratio - 1.0))
    print(f"swing_dev_pct = {100 * worst:.3f}")


if __name__ == "__main__":
    main()
