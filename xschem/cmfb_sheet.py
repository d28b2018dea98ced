#!/usr/bin/env python3
# cmfb_sheet.py OUT.sch: the program that wrote xschem/cmfb.sch, the CMFB's sheet (first cut's
# review, FR-5), every coordinate on a 10-unit grid: the p half on the left, the n half its mirror
# about x = 0 where vcmc runs, each transmission gate on its side (PMOS above, NMOS below), each
# device's reason beside it. The sheet it writes is committed beside it; `python3
# xschem/cmfb_sheet.py xschem/cmfb.sch` rewrites it, and an edit of either must be made in both.
import sys
OUT = sys.argv[1]
L = []
def C(sym, x, y, rot, flip, attrs): L.append(f"C {{{sym}}} {x} {y} {rot} {flip} {{{attrs}}}")
def N(x1, y1, x2, y2):
    assert all(v % 10 == 0 for v in (x1, y1, x2, y2)), (x1, y1, x2, y2)
    L.append(f"N {x1} {y1} {x2} {y2} {{}}")
def T(s, x, y, size=0.2, flip=0, extra=""):
    L.append(f"T {{{s}}} {x} {y} 0 {flip} {size} {size} {{{extra}}}")
lab_n = [0]
def LAB(x, y, net, flip=0, rot=0):
    lab_n[0] += 1
    C("devices/lab_pin.sym", x, y, rot, flip, f"name=l{lab_n[0]} lab={net}")
def LABW(x, y, net, flip=0, rot=0):
    lab_n[0] += 1
    C("devices/lab_wire.sym", x, y, rot, flip, f"name=l{lab_n[0]} lab={net}")

GEOM = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
        'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
        'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
def MOS(kind, name, W, Lg, x, y, rot, flip):
    sym = "sky130_fd_pr/nfet3_01v8_lvt.sym" if kind == "n" else "sky130_fd_pr/pfet3_01v8_lvt.sym"
    model = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
    body = "vss" if kind == "n" else "vdd"
    C(sym, x, y, rot, flip, f"name={name} L={Lg} W={W} nf=1 mult=1 {GEOM} model={model} "
      f"spiceprefix=X body={body} hide_texts=true")

def CAP(name, W, x, y, flip):
    C("sky130_fd_pr/cap_mim_m3_1.sym", x, y, 0, flip,
      f"name={name} model=cap_mim_m3_1 W={W} L={W} MF=1 spiceprefix=X")

# ---- geometry -------------------------------------------------------------------------------
YT, YB = 0, 280            # top-plate row (vcmref, rt, vcmc), bottom-plate row (vcm, rb, vout)
XC1, XR, XC2, XS = 1900, 1450, 800, 150   # |x| of TG1, refresh cap, TG2, sense cap (p half at -x)
XL, XR_EDGE = -2400, 2400
YC = -240                  # vcmc to the output port
YVP, YVN = 520, 560        # voutp, voutn from the input ports

def tg(side, xc, yr, names, sizes, dleft, gates):
    """Horizontal transmission gate centred at (xc, yr): PMOS above (gate up), NMOS below (gate
    down); pins at xc-30 and xc+30. dleft: the drain (the refresh-cap node) is on the left."""
    (pn, nn), ((pw, pl), (nw, nl)) = names, sizes
    # PMOS, gate up: rot1 puts D left, flip1 rot3 puts D right; NMOS, gate down: rot3 D left, flip1 rot1 D right
    MOS("p", pn, pw, pl, xc, yr - 40, *((1, 0) if dleft else (3, 1)))
    MOS("n", nn, nw, nl, xc, yr + 40, *((3, 0) if dleft else (1, 1)))
    N(xc - 30, yr - 20, xc - 30, yr + 20)
    N(xc + 30, yr - 20, xc + 30, yr + 20)
    gp, gn = gates
    if side == "p":   # gate labels on the left, device texts on the right
        LAB(xc, yr - 60, gp, flip=0); LAB(xc, yr + 60, gn, flip=0)
        T(f"{pn} {pw} / {pl}", xc + 10, yr - 80)
        T(f"{nn} {nw} / {nl}", xc + 10, yr + 60)
    else:
        LAB(xc, yr - 60, gp, flip=1); LAB(xc, yr + 60, gn, flip=1)
        T(f"{pn} {pw} / {pl}", xc - 10, yr - 80, flip=1)
        T(f"{nn} {nw} / {nl}", xc - 10, yr + 60, flip=1)

L += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# ---- title ----------------------------------------------------------------------------------
T("cmfb: passive switched-capacitor CMFB of the OTA outputs (vensettle); sheet written by xschem/cmfb_sheet.py", XL, -520, 0.4)
T("At DC vcmc = vcmref + (vout_cm - vcm); vcmc drives only OTA gates (about 0.3 pF). Sense caps CSE always across vout-vcmc; refresh caps CR take\n"
  "vcm - vcmref in p1 and sit across the sense caps in p2. Outputs held, one p2 removes 2CR / (2CSE + 2CR + 0.3 pF) = 0.55 of an error: 300 mV to 5 mV\n"
  "in 6 cycles (cmfb_check on the schematic at tt, ss_cold, ss_hot, ff_cold: 0.52-0.55 a cycle). Switches: W / L in um, all LVT (PMOS L 0.35: the shortest pfet_01v8_lvt); NMOS bodies on vss, PMOS on vdd.",
  XL, -460, 0.25)

# ---- reasons beside the devices ---------------------------------------------------------------
NOTE_P = {
 "1T": ("MPP1TP, MNP1TP: p1, CRP's top plate to vcmref (0.6-0.7 V, where the N conducts): Ron about\n"
        "13 kohm at 0.7 V, ss_cold (unit-width sweep); tau 3.9 ns with 0.3 pF (hand) in a 125 ns phase"),
 "2T": ("MPP2TP, MNP2TP: p2, CRP's top plate to vcmc. Minimum size, since its channel charge lands on\n"
        "vcmc: hand estimate 0.25 fC, half on 0.5 pF = 0.25 mV; cmfb_check: vcmc 0.14-0.83 mV off its target"),
 "1B": ("MPP1BP, MNP1BP: p1, CRP's bottom plate to vcm (0.9 V): Ron about 26 kohm at ss_cold (P, unit-width\n"
        "DC sweep), tau 7.8 ns with 0.3 pF (hand) in a 125 ns phase; its injection stays on CRP, reset each p1"),
 "2B": ("MPP2BP, MNP2BP: p2, CRP's bottom plate to voutp (0.5..1.3 V): Ron <= 70 kohm at ss_cold mid-rail\n"
        "(unit-width sweep), tau <= 21 ns with 0.3 pF (hand); a small switch keeps the load on voutp small"),
}
NOTE_N = {
 "1T": "MPP1TN, MNP1TN: as MPP1TP, MNP1TP (p1, CRN's top plate to vcmref)",
 "2T": "MPP2TN, MNP2TN: as MPP2TP, MNP2TP (p2, CRN's top plate to vcmc)",
 "1B": "MPP1BN, MNP1BN: as MPP1BP, MNP1BP (p1, CRN's bottom plate to vcm)",
 "2B": "MPP2BN, MNP2BN: as MPP2BP, MNP2BP (p2, CRN's bottom plate to voutn)",
}
for side, s in (("p", -1), ("n", 1)):
    notes = NOTE_P if side == "p" else NOTE_N
    for key, xc, y in (("1T", XC1, -150), ("2T", XC2, -150), ("1B", XC1, 400), ("2B", XC2, 400)):
        T(notes[key], s * xc - 250, y)
T("CRP: refresh, 0.3 pF (12.08 um; was 0.125 pF): a change of lp costs no\n"
  "sample (FR-2); top plate on the vcmc side: vcmc sees no bottom-plate parasitic", -XR + 120, 120)
T("CRN: as CRP", XR + 120, 130)
T("CSEP: sense, 0.1 pF (6.976 um; was 0.25 pF), bottom plate on voutp;\n"
  "against CRP a cycle leaves a quarter of a CM step (was two thirds; FR-2)", -XS - 110, 100, flip=1)
T("CSEN: as CSEP", XS + 120, 130)

# ---- ports ------------------------------------------------------------------------------------
pins = []
def PORT(kind, x, y, net, flip):
    pins.append(net)
    C(f"devices/{kind}.sym", x, y, 0, flip, f"name=p{len(pins)} lab={net}")

# ---- the two halves ---------------------------------------------------------------------------
for side, s in (("p", -1), ("n", 1)):
    S = side.upper()
    x1, xr, x2, xs = s * XC1, s * XR, s * XC2, s * XS
    # outer: TG1 (p1, to the references); inner: TG2 (p2, to vcmc / the output)
    # on the p half the refresh-cap node is right of TG1 and left of TG2; mirrored on the n half
    tg(side, x1, YT, (f"MPP1T{S}", f"MNP1T{S}"), (("0.42", "0.35"), ("0.42", "0.15")), side == "n", ("p1b", "p1"))
    tg(side, x1, YB, (f"MPP1B{S}", f"MNP1B{S}"), (("1", "0.35"), ("0.42", "0.15")), side == "n", ("p1b", "p1"))
    tg(side, x2, YT, (f"MPP2T{S}", f"MNP2T{S}"), (("0.42", "0.35"), ("0.42", "0.15")), side == "p", ("p2b", "p2"))
    tg(side, x2, YB, (f"MPP2B{S}", f"MNP2B{S}"), (("1", "0.35"), ("0.42", "0.15")), side == "p", ("p2b", "p2"))
    # refresh cap between the two rows, top plate on the top-plate row
    CAP(f"CR{S}", "12.08", xr, 140, 0)
    # rows: TG1's inner pin -- cap column -- TG2's outer pin, named rt/rb (kept net names)
    a1, a2 = x1 + (30 if side == "p" else -30), x2 - (30 if side == "p" else -30)
    N(a1, YT, a2, YT); N(a1, YB, a2, YB)
    N(xr, YT, xr, 110); N(xr, 170, xr, YB)
    lx = (a1 + xr) // 2 // 10 * 10
    LABW(lx, YT, f"rt{side}"); LABW(lx, YB, f"rb{side}")
    # sense cap at the inner end, and the inner nodes vcmc (top) and vout (bottom)
    CAP(f"CSE{S}", "6.976", xs, 140, 0)
    b2 = x2 + (30 if side == "p" else -30)   # TG2's inner pin
    N(b2, YT, xs, YT); N(b2, YB, xs, YB)
    N(xs, YT, xs, 110); N(xs, 170, xs, YB)
    # outer references
    o1 = x1 - (30 if side == "p" else -30)   # TG1's outer pin
    if side == "p":
        N(XL, YT, o1, YT); N(XL, YB, o1, YB)
    else:
        N(o1, YT, o1 + 70, YT); LAB(o1 + 70, YT, "vcmref", flip=1)
        N(o1, YB, o1 + 70, YB); LAB(o1 + 70, YB, "vcm", flip=1)
N(-XS, YT, XS, YT)
# vcmc: up the axis and out to the right edge
N(0, YT, 0, YC); N(0, YC, XR_EDGE, YC)
# voutp / voutn from the left edge
N(-XS, YB, -XS, YVP); N(-XS, YVP, XL, YVP)
N(XS, YB, XS, YVN); N(XS, YVN, XL, YVN)
# phases: short wires with their labels
for net, y in (("p1", 80), ("p1b", 120), ("p2", 160), ("p2b", 200)):
    N(XL, y, XL + 80, y); LAB(XL + 80, y, net, flip=1)
# ports in the cell's order: voutp voutn vcm vcmref vcmc p1 p1b p2 p2b vdd vss
PORT("iopin", XL, YVP, "voutp", 1)
PORT("iopin", XL, YVN, "voutn", 1)
PORT("iopin", XL, YB, "vcm", 1)
PORT("iopin", XL, YT, "vcmref", 1)
PORT("iopin", XR_EDGE, YC, "vcmc", 0)
PORT("ipin", XL, 80, "p1", 0)
PORT("ipin", XL, 120, "p1b", 0)
PORT("ipin", XL, 160, "p2", 0)
PORT("ipin", XL, 200, "p2b", 0)
PORT("iopin", XL, -300, "vdd", 1)
PORT("iopin", XL, 640, "vss", 1)

# devices in the order of the sheet before the redraw, so that the netlist keeps its line order
ORDER = ["CSEP", "CSEN", "CRP", "CRN"] + [f"M{t}P{ph}{pl}{sd}" for sd in "PN" for ph, pl in
         (("1", "B"), ("1", "T"), ("2", "B"), ("2", "T")) for t in "NP"]
import re
def devname(l):
    m = re.match(r"C \{sky130_fd_pr/[^}]*\} \S+ \S+ \S+ \S+ \{name=(\S+)", l)
    return m.group(1) if m else None
devs = {devname(l): l for l in L if devname(l)}
assert sorted(devs) == sorted(ORDER), (sorted(devs), sorted(ORDER))
head, rest = L[:6], [l for l in L[6:] if not devname(l)]
out = head + [devs[n] for n in ORDER] + rest
open(OUT, "w").write("\n".join(out) + "\n")
