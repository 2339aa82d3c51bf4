#!/usr/bin/env python3
"""Slice sizes of partrim_ptat from the measured stage law.

Generator: prints the device lines of the three self-cascode stages (fixed parts, trim slices and
their switches, lower stacks, the TSRCH slice), which are typed into cells/partrim_ptat.spice.

Each stage i obeys dV_i = m*VT*ln(1 + rho_i), rho_i = (Su/Sl)*(Il/Iu). Code k turns on slice k,
which must multiply its stage's (1 + rho) by the same factor f, so that every step is
STEP = 3.00 mV (0.463 % of 0.648 V) at tt, 27 C, 1.8 V. The law is not assumed: each pass
simulates the 32 codes of the stages (switch gates from ideal levels, PB from a 0.75 nA fixture
into a unit composite, as partrim_bias, VCTAT held at 0.2477 V), takes each slice's local m*VT
from its measured step, resizes the slice for the target step, and scales the fixed parts so that
VREF midway between codes 15 and 16 is 0.648 V. The TSRCH slice's L is then set so that its drop
h is half a step.

    python3 model/ptat_sizing.py            # sizes, after a few simulated passes
    python3 model/ptat_sizing.py -v         # also each pass's 31 steps
    python3 model/ptat_sizing.py --at ss 0 1.4   # then the sized stages at another corner
"""
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
VREF_MID = 0.648           # V, midway between codes 15 and 16
STEP = 3.00e-3             # V: 0.463 %; the whole circuit's largest step lies up to 0.09 mV above
                           # the block's (ss), and one slice's mismatch adds up to 0.14 mV (R4, R5)
VCTAT = 0.2477            # VCTAT at tt, 27 C, 1.8 V (ctat bench)
L = 3.0                    # upper devices (fixed parts and slices): one L, one law
WLOW = [18.72, 12.87, 10.0]  # lower-stack device width of stages 1..3
LLOW = [7.8, 7.8, 7.5]     # lower-stack device L: longer than the upper L, so that the Vth
                           # temperature slopes of the two L cancel the stage's 0 K intercept
NLOW = [2, 2, 4]           # lower stack length (devices in series) of stages 1..3
IRATIO = [4.0, 3.0, 1.0]   # Il/Iu of stages 1..3 (1, 1 and 2 PB units: 4, 3 and 2 down the stack)
NSLICE = [11, 10, 10]      # slices 1..11 in stage 1, 12..21 in stage 2, 22..31 in stage 3
NFIX = 3                   # fixed part of each upper device: NFIX equal instances
GRID = 0.01                # width grid of the table, um
TS_W, TS_L = 7.2, 11.9     # TSRCH slice: two in series across stage 1's source-side lower device;
                           # TS_L is re-set by size_tsrch for h = STEP/2


def first_guess(m=1.07):
    """Analytic sizes: equal (1 + rho) at code 0 in each stage."""
    vt = 8.617333e-5 * 300.15
    f = math.exp(STEP / (m * vt))
    v0 = VREF_MID - 15.5 * STEP - VCTAT          # sum of the stages at code 0
    a0 = math.exp(v0 / 3 / (m * vt))              # 1 + rho at code 0, each stage
    fix, sl = [], []
    for s in range(3):
        slow = WLOW[s] * L / (NLOW[s] * LLOW[s])     # W/L of the lower stack times L
        fix.append(slow * (a0 - 1) / IRATIO[s])
        sl.append([slow * a0 * f ** (j - 1) * (f - 1) / IRATIO[s] for j in range(1, NSLICE[s] + 1)])
    return fix, sl


def ad(w):
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def nf(name, d, g, s, w, l, model="sky130_fd_pr__nfet_01v8"):
    return f"X{name} {d} {g} {s} VSS {model} W={w:.4g} L={l:.4g} nf=1 {ad(w)}"


def stage_lines(fix, sl, gate=lambda k: f"T{k}"):
    """Device lines of the three stages; slice k's switch gate is gate(k)."""
    out, k = [], 0
    for s in range(3):
        i = s + 1
        g, x, xm = f"G{i}", ("VREF" if i == 3 else f"X{i}"), ("VCTAT" if i == 1 else f"X{i - 1}")
        wf = round(fix[s] / NFIX / GRID) * GRID
        for j in range(NFIX):
            out.append(nf(f"MU{i}F{j}", g, g, x, wf, L))
        for j, w in enumerate(sl[s]):
            k += 1
            w = round(w / GRID) * GRID
            out.append(nf(f"MU{i}S{k}", g, g, f"S{k}", w, L))
            out.append(nf(f"MSW{k}", f"S{k}", gate(k), x, 1.0, 0.15, "sky130_fd_pr__nfet_01v8_lvt"))
        nodes = [xm] + [f"L{i}_{j}" for j in range(1, NLOW[s])] + [x]
        for j in range(NLOW[s]):
            out.append(nf(f"ML{i}_{j + 1}", nodes[j + 1], g, nodes[j], WLOW[s], LLOW[s]))
    out.append(nf("MT1", "TSA", "G1", "TSB", TS_W, TS_L))
    out.append(nf("MT2", "L1_1", "G1", "TSA", TS_W, TS_L))
    out.append(nf("MTSW", "TSB", "TSRCH", "VCTAT", 1.0, 0.15, "sky130_fd_pr__nfet_01v8_lvt"))
    return out


def header(corner="tt"):
    d = f"{PDK}/sky130A/libs.tech/combined"
    rc = {"tt": ("nom", "nom", "typical__cap_typical"), "ss": ("high", "high", "high__cap_high"),
          "ff": ("low", "low", "low__cap_low")}[corner]
    return "\n".join([
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {d}/continuous/parameters_fet_{corner}.spice",
        f".include {d}/continuous/parameters_res_{rc[0]}.spice",
        f".include {d}/continuous/parameters_cap_{rc[1]}.spice",
        f".include {d}/continuous/models_global.spice",
        f".include {d}/continuous/models_fet.spice",
        f".include {d}/corners/{corner}.spice",
        f".include {d}/corners/{corner}/specialized_cells.spice",
        f".include {d}/rescap/res_{rc[2]}.spice"])


def simulate(fix, sl, corner="tt", temp=27, vdd=1.8, tsrch=False):
    """VREF at codes 0..31 and the stage nodes, from .op at each code."""
    lines = ["* partrim_ptat stages, all codes", header(corner),
             ".option scale=1u reltol=1e-6 vntol=1e-9 abstol=1e-16",
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VCT VCTAT 0 {VCTAT}", f"VTS TSRCH 0 {vdd if tsrch else 0}",
             "XPB QPB PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XPBC PB PB QPB VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "IPB PB 0 0.75n",
             "XP1 QP1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XP1C G1 PB QP1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "XP2 QP2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XP2C G2 PB QP2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "XP3A QP3A PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XP3AC G3 PB QP3A VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "XP3B QP3B PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "XP3BC G3 PB QP3B VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    lines += [f"VT{k} T{k} 0 0" for k in range(1, 32)]
    lines += stage_lines(fix, sl)
    ctl = [".control", "set num_threads=1", f"option temp={temp}"]
    for code in range(32):
        if code:
            ctl.append(f"alter VT{code} dc={vdd}")
        ctl += ["op", f'echo "R {code} $&v(VREF) $&v(X1) $&v(X2) $&v(G1) $&v(G2) $&v(G3)"']
    ctl += ["quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, "run.sp"), "w") as f:
            f.write("\n".join(lines + ctl) + "\n")
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp, capture_output=True, text=True)
    rows = [[float(x) for x in line.split()[2:8]] for line in p.stdout.splitlines()
            if line.startswith("R ")]
    if p.returncode or len(rows) != 32:
        sys.exit("ptat_sizing: ngspice failed\n" + p.stdout[-2000:] + p.stderr[-2000:])
    return np.array(rows)


def one_pass(fix, sl, res):
    """Resize slices for equal steps and scale the fixed parts for the midpoint."""
    vref = res[:, 0]
    new_sl, code = [], 0
    scale = []
    for s in range(3):
        slow = WLOW[s] * L / (NLOW[s] * LLOW[s])
        su = fix[s]
        su_new = fix[s]
        out = []
        for j, w in enumerate(sl[s]):
            code += 1
            step = vref[code] - vref[code - 1]
            a_old = 1 + IRATIO[s] * su / slow
            a_on = 1 + IRATIO[s] * (su + w) / slow
            mvt = step / math.log(a_on / a_old)                  # local m*VT of this slice
            a_prev = 1 + IRATIO[s] * su_new / slow
            a_next = a_prev * math.exp(STEP / mvt)
            w_new = (a_next - 1) * slow / IRATIO[s] - su_new
            out.append(w_new)
            su += w
            su_new += w_new
        new_sl.append(out)
        scale.append(mvt)
    mid = 0.5 * (vref[15] + vref[16])
    err = mid - VREF_MID
    # every stage takes a third of the midpoint error: (1 + rho) of each scales by exp(-err/3/mVT)
    new_fix = []
    for s in range(3):
        g = math.exp(-err / 3 / scale[s])
        new_fix.append(fix[s] * g)
        new_sl[s] = [w * g for w in new_sl[s]]
    return new_fix, new_sl


def size_tsrch(fix, sl, passes=3):
    """TS_L for h = STEP/2 at every code (mean of the 32): h scales about as 1/TS_L."""
    global TS_L
    lo = simulate(fix, sl)[:, 0]
    for _ in range(passes):
        h = np.mean(lo - simulate(fix, sl, tsrch=True)[:, 0])
        TS_L = round(TS_L * h / (STEP / 2), 1)
    h = lo - simulate(fix, sl, tsrch=True)[:, 0]
    print(f"* TSRCH slice: 2 x W={TS_W:g} L={TS_L:g}; h {h.min() * 1e3:.3f}..{h.max() * 1e3:.3f} mV")


def snap(fix, sl):
    fix = [round(x / NFIX / GRID) * GRID * NFIX for x in fix]
    sl = [[round(w / GRID) * GRID for w in s] for s in sl]
    return fix, sl


def report(res, tag):
    v = res[:, 0]
    st = np.diff(v) * 1e3
    if "-v" in sys.argv:
        print("* steps/mV", " ".join(f"{x:.3f}" for x in st))
    print(f"* {tag}: vref0 {v[0]:.5f} vref31 {v[31]:.5f} mid {0.5 * (v[15] + v[16]):.5f} "
          f"step {st.min():.4f}..{st.max():.4f} mV  G3max {res[:, 5].max():.4f}")


def main():
    fix, sl = first_guess()
    fix, sl = snap(fix, sl)
    for n in range(5):
        res = simulate(fix, sl)
        report(res, f"pass {n}")
        fix, sl = snap(*one_pass(fix, sl, res))
    res = simulate(fix, sl)
    report(res, "final")
    size_tsrch(fix, sl)
    if "--at" in sys.argv:
        i = sys.argv.index("--at")
        corner, temp, vdd = sys.argv[i + 1], float(sys.argv[i + 2]), float(sys.argv[i + 3])
        report(simulate(fix, sl, corner, temp, vdd), f"at {corner} {temp:g} C {vdd:g} V")
    print("* generated by model/ptat_sizing.py; fixed parts (W total), slices (W), L =", L)
    for s in range(3):
        print(f"* stage {s + 1}: fixed {fix[s]:.2f} = {NFIX} x {fix[s] / NFIX:.2f}; slices",
              " ".join(f"{w:.2f}" for w in sl[s]))
    # the stage bench's ln(1 + rho) (geometric): each stage at code 15, and its span over its slices
    lnr = []
    for s, on in zip(range(3), (11, 4, 0)):
        k = IRATIO[s] * NLOW[s] * LLOW[s] / (WLOW[s] * L)
        lnr.append(math.log(1 + k * (fix[s] + sum(sl[s][:on]))))
    span = [math.log((1 + IRATIO[s] * NLOW[s] * LLOW[s] / (WLOW[s] * L) * (fix[s] + sum(sl[s])))
                     / (1 + IRATIO[s] * NLOW[s] * LLOW[s] / (WLOW[s] * L) * fix[s])) for s in range(3)]
    print("* stage bench: ln1_c15 ln2_c15 ln3_c15 =", " ".join(f"{x:.5f}" for x in lnr),
          "; dln1 dln2 dln3 =", " ".join(f"{x:.5f}" for x in span))
    for line in stage_lines(fix, sl):
        print(line)


if __name__ == "__main__":
    main()
