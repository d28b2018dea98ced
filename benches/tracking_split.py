#!/usr/bin/env python3
"""tracking_split.py: the tracking transistors' worth, shown (issue 11, part 4). A command bench.

The specification's claim: the tracking transistors (MTA/MTB, gates on vcmc) steer second-stage
current with the output common mode, so the switched-capacitor CMFB corrects only a residual. This
bench puts a deliberate common-mode error into the second stage's PMOS loads MLA/MLB, a share x of
each load's own current beside it (-10, -5, -2, 0, +2, +5, +10 %), and measures, in the switched
stage at the sampling instant once the CM has settled (benches/tracking_split.inc, the step
bench's timing), where the injected current goes.

It reads the cells as signoff gives them ($SIGNOFF_NETLIST: the drawn cells extracted unless
--schematic), writes a copy with six ammeters in the ota, picked by nets, never by device names
(an extraction renumbers them):
  loads     pfet, a channel end on outp/outn           -> vam_ldp/vam_ldn (device to output)
  tracking  nfet on an output, its gate net on both sides (vcmc) -> vam_tkp/vam_tkn (output to device)
  drivers   nfet on an output, its gate net on one side only (o1a, o1b) -> vam_drp/vam_drn
A MOS with its gate on a supply and a terminal on an output (an off dummy) stays on the output and
is counted; any other device class on an output fails the run (it would carry current that no
ammeter sees). Both modes are run one after the other at signoff's corner.

Figures (fast mode plain, low power with lp_ in front), per share (m10 = -10 %, p2 = +2 %, 0):
  ts_S_cm_err_mv   output CM - 0.9 V at the sampling instant
  ts_S_inj_ua      the injected current x I_ld, both sides
  ts_S_trk_ua      the tracking pair's current change against x = 0, both sides
  ts_S_drv_ua      the drivers' current change
  ts_S_res_ua      the remainder, inj - trk - drv: the loads' own output conductance and the
                   CMFB's and capacitors' share ("the CMFB's residual")
  ts_S_dep_mv      vcmc - vcmref
and ts_trk_share_p10_pct / _m10_pct (the tracking pair's share of the injected current at
+-10 %), ts_idle_share_pct (the tracking pair's idle current over the loads' at x = 0),
ts_cm_slope_mv_per_pct (the output CM's change per 1 % of load mismatch, from -10 to +10 %),
ts_gm_t_ms (the tracking pair's transconductance seen from vcmc over the same span, both sides:
its current change over vcmc's change),
ts_return_mv (the CM at the second x = 0 step against the first), ts_worst_drift_mv (the largest
CM drift over a step's last two cycles). The table of every step is written to
$SIGNOFF_DIR/tracking_split_fast.csv and tracking_split_lp.csv (doc/tracking_split.py turns them
into the datasheet's table and plot).
Exits non-zero, printing no figure of that mode, when a simulation or a measure fails.
"""
import csv
import math
import os
import re
import sys

ROOT = os.getcwd()  # signoff starts a command in the project's root
sys.path.insert(0, os.path.join(ROOT, "benches"))
from inner_loops import iref_line, join_lines, run_deck  # noqa: E402  (signoff's iref_val after the includes)

WORK = os.environ.get("SIGNOFF_DIR", "")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
# mode, lpmode, the step deck whose timing is used, start-up cycles, cycles a share is held
MODES = [("fast", 0, "benches/step_fast.sp", 30, 10), ("lp", 1, "benches/step_lp.sp", 20, 10)]
SHARES = [0, -2, -5, -10, 0, 2, 5, 10]   # %, the order of tracking_split.inc
OUTS = {"outp": "p", "outn": "n"}
SUPPLIES = ("vdd", "vss")


class Failed(Exception):
    pass


def label(x):
    return "0" if x == 0 else ("p" if x > 0 else "m") + str(abs(x))


def mos_on_output(low):
    """For a device line of subckt ota: (kind, gate, index of its channel end on an output) for a
    MOS with one channel end on outp or outn, None for any other line; fails where no ammeter
    would see a current into an output."""
    if low[0].startswith("*") or not any(t in OUTS for t in low[1:] if "=" not in t):
        return None
    if not (low[0][0] in "mx" and len(low) > 5 and "fet" in low[5]):
        # capacitors (Cc, wiring) stay on the output; anything else would carry current
        if low[0][0] not in "cx" or (low[0][0] == "x" and "cap" not in " ".join(low)):
            raise Failed("ota: a device on an output that no ammeter sees: " + " ".join(low))
        return None
    ends = [i for i in (1, 3) if low[i] in OUTS]
    if len(ends) > 1:
        raise Failed("ota: a MOS with both channel ends on outputs: " + " ".join(low))
    if not ends:
        return None               # only its gate (or bulk) on an output: no DC current
    return ("pfet" if "pfet" in low[5] else "nfet"), low[2], ends[0]


def probed_cells(text):
    """The cells with the six ammeters in subckt ota, the MOS lines of each class and the gate
    nets found. Classes by structure, not by names: every PMOS with a channel end on an output is
    a load; among the NMOS, a gate net shared by the outp and outn sides is the tracking pair's
    (MTA/MTB share vcmc, or whatever drives them), a gate net of one side only is a driver's
    (MN2A on o1a, MN2B on o1b). A MOS gated by a supply is an off dummy and stays on the output."""
    lines = join_lines(text)
    # pass 1: the NMOS gate nets on each output
    gates, sub = {net: set() for net in OUTS}, None
    for line in lines:
        low = line.lower().split()
        if low[:1] == [".subckt"]:
            sub = low[1]
        elif low[:1] == [".ends"]:
            sub = None
        elif sub == "ota" and low:
            m = mos_on_output(low)
            if m and m[0] == "nfet" and m[1] not in SUPPLIES:
                gates[low[m[2]]].add(m[1])
    shared = gates["outp"] & gates["outn"]
    own = {net: gates[net] - shared for net in OUTS}
    if len(shared) != 1 or not all(own.values()):
        raise Failed(f"ota: NMOS gate nets on the outputs {gates}: expected one shared by both "
                     "sides (the tracking pair) and each side's own (the drivers)")
    found = {"tracking gate": sorted(shared)[0], "driver gates": sorted(own["outp"] | own["outn"])}
    # pass 2: move each class's channel end to its ammeter's node
    count = {f"{c}{s}": 0 for c in ("ld", "tk", "dr") for s in "pn"}
    count["dummy"] = 0
    load_gates = set()
    out = []
    for line in lines:
        tok = line.split()
        low = [t.lower() for t in tok]
        if low[:1] == [".subckt"]:
            sub = low[1]
        elif low[:1] == [".ends"] and sub == "ota":
            out.append("* tracking_split.py ammeters (0 V): loads from the device to the output, "
                       "tracking pair and drivers from the output to the device")
            for net, s in OUTS.items():
                out.append(f"vam_ld{s} {net}_ld {net} 0")
                out.append(f"vam_tk{s} {net} {net}_tk 0")
                out.append(f"vam_dr{s} {net} {net}_dr 0")
            sub = None
        elif sub == "ota" and low:
            m = mos_on_output(low)
            if m:
                kind, g, i = m
                net = low[i]
                if g in SUPPLIES:
                    count["dummy"] += 1
                else:
                    cls = "ld" if kind == "pfet" else ("tk" if g in shared else "dr")
                    if kind == "pfet":
                        load_gates.add(g)
                    tok[i] = f"{net}_{cls}"
                    count[cls + OUTS[net]] += 1
                    line = " ".join(tok)
        out.append(line)
    for k, n in count.items():
        if k != "dummy" and n == 0:
            raise Failed(f"ota: no MOS found for ammeter class {k}")
    found["load gates"] = sorted(load_gates)
    return "\n".join(out) + "\n", count, found


def timing(deck):
    """tper, tp1, tp2, tsmp from the step deck's .param line (the mode's own timing)."""
    text = open(os.path.join(ROOT, deck)).read()
    got = {}
    for m in re.finditer(r"\b(tper|tp1|tp2|tsmp)\s*=\s*([0-9.eE+-]+[a-z]*)", text):
        got.setdefault(m.group(1), m.group(2))
    if sorted(got) != ["tp1", "tp2", "tper", "tsmp"]:
        raise Failed(f"{deck}: timing parameters {got}")
    return got


DECK = """* tracking_split.py: the second stage's load mismatch split, {mode} mode
.include {header}
.include cells_probed.spice
.param tper = {tper} tp1 = {tp1} tp2 = {tp2} tsmp = {tsmp}
.param nst = {nst} nhold = {nhold} lpmode = {lpmode}
.include {root}/spice/vensettle.spice
.include {root}/benches/tracking_split.inc
{iref}.end
"""

TROUBLE = re.compile(r"^\s*error|fail|singular|too small|abort|not available|no such|can't|"
                     r"cannot|could not|invalid|unknown", re.I | re.M)
RAW = ["ts_x", "ts_cm_v", "ts_dep_v", "ts_vcmc_v", "ts_ild_a", "ts_itk_a", "ts_idr_a", "ts_drift_mv"]


def simulate(mode, lpmode, stepdeck, nst, nhold):
    t = timing(stepdeck)
    path = os.path.join(WORK, f"tracking_split_{mode}.sp")
    with open(path, "w") as f:
        f.write(DECK.format(mode=mode, header=HEADER, root=ROOT, nst=nst, nhold=nhold,
                            lpmode=lpmode, iref=iref_line(), **t))
    rc, log, bad = run_deck(path, WORK, TROUBLE)
    if rc != 0 or bad:
        raise Failed(f"{mode}: ngspice exit {rc}; " + " | ".join(bad[:5]))
    # the steps in order: 'step s' then one line per raw figure
    steps, cur = [], None
    for l in log.splitlines():
        m = re.match(r"^\s*step\s+(\d+)\s*$", l)
        if m:
            cur = {}
            steps.append(cur)
            continue
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", l)
        if m and cur is not None and m.group(1) in RAW:
            v = float(m.group(2))
            if not math.isfinite(v):
                raise Failed(f"{mode}: {m.group(1)} = {m.group(2)}")
            cur[m.group(1)] = v
    if len(steps) != len(SHARES) or any(sorted(s) != sorted(RAW) for s in steps):
        raise Failed(f"{mode}: {len(steps)} steps read, not {len(SHARES)} with {len(RAW)} figures each")
    for s, x in zip(steps, SHARES):
        if abs(s["ts_x"] - x / 100) > 1e-9:
            raise Failed(f"{mode}: share {s['ts_x']} at the step of {x} %")
    return steps


def split(steps):
    """The table: each step against the first x = 0 step (currents in uA, voltages in mV)."""
    ref = steps[0]
    rows = []
    for s, x in zip(steps, SHARES):
        inj = s["ts_x"] * s["ts_ild_a"]
        dtk = s["ts_itk_a"] - ref["ts_itk_a"]
        ddr = s["ts_idr_a"] - ref["ts_idr_a"]
        dld = s["ts_ild_a"] - ref["ts_ild_a"]
        res = inj - dtk - ddr
        rows.append({
            "share_pct": x,
            "cm_err_mv": 1e3 * (s["ts_cm_v"] - 0.9),
            "d_cm_mv": 1e3 * (s["ts_cm_v"] - ref["ts_cm_v"]),
            "dep_mv": 1e3 * s["ts_dep_v"],
            "d_vcmc_mv": 1e3 * (s["ts_vcmc_v"] - ref["ts_vcmc_v"]),
            "i_ld_ua": 1e6 * s["ts_ild_a"],
            "i_tk_ua": 1e6 * s["ts_itk_a"],
            "i_dr_ua": 1e6 * s["ts_idr_a"],
            "inj_ua": 1e6 * inj,
            "d_trk_ua": 1e6 * dtk,
            "d_drv_ua": 1e6 * ddr,
            "res_ua": 1e6 * res,
            "res_gout_ua": -1e6 * dld,
            "res_other_ua": 1e6 * (res + dld),
            "trk_share_pct": 100 * dtk / inj if inj else float("nan"),
            "drift_mv": s["ts_drift_mv"],
        })
    return rows


COLUMNS = ["share_pct", "cm_err_mv", "d_cm_mv", "dep_mv", "d_vcmc_mv", "i_ld_ua", "i_tk_ua", "i_dr_ua",
           "inj_ua", "d_trk_ua", "d_drv_ua", "res_ua", "res_gout_ua", "res_other_ua", "trk_share_pct",
           "drift_mv"]


def main():
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(v):
            sys.exit(f"tracking_split: {v} is not set (run it through signoff)")
    try:
        text, count, found = probed_cells(open(NETLIST).read())
    except Failed as e:
        sys.exit(f"tracking_split: {e}")
    with open(os.path.join(WORK, "cells_probed.spice"), "w") as f:
        f.write(text)
    print("tracking_split: MOS lines moved to each ammeter (an extraction has one a finger) "
          + ", ".join(f"{k} {n}" for k, n in count.items())
          + "; " + "; ".join(f"{k} {', '.join(v) if isinstance(v, list) else v}" for k, v in found.items()))
    failed = False
    for mode, lpmode, stepdeck, nst, nhold in MODES:
        pre = "" if mode == "fast" else "lp_"
        try:
            rows = split(simulate(mode, lpmode, stepdeck, nst, nhold))
        except Failed as e:
            print(f"tracking_split: {e}", file=sys.stderr)
            failed = True
            continue
        with open(os.path.join(WORK, f"tracking_split_{mode}.csv"), "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=COLUMNS)
            w.writeheader()
            for r in rows:
                w.writerow({k: f"{r[k]:.6g}" for k in COLUMNS})
        first = {}
        for r in rows:
            lab = label(r["share_pct"])
            if lab in first:          # the second x = 0 step: the return
                print(f"{pre}ts_return_mv = {r['cm_err_mv'] - first[lab]['cm_err_mv']:.6g}")
                continue
            first[lab] = r
            for name, key in (("cm_err_mv", "cm_err_mv"), ("inj_ua", "inj_ua"), ("trk_ua", "d_trk_ua"),
                              ("drv_ua", "d_drv_ua"), ("res_ua", "res_ua"), ("dep_mv", "dep_mv")):
                print(f"{pre}ts_{lab}_{name} = {r[key]:.6g}")
        for lab in ("p10", "m10"):
            print(f"{pre}ts_trk_share_{lab}_pct = {first[lab]['trk_share_pct']:.6g}")
        r0, hi, lo = rows[0], first["p10"], first["m10"]
        print(f"{pre}ts_idle_share_pct = {100 * r0['i_tk_ua'] / r0['i_ld_ua']:.6g}")
        print(f"{pre}ts_cm_slope_mv_per_pct = {(hi['cm_err_mv'] - lo['cm_err_mv']) / 20:.6g}")
        print(f"{pre}ts_gm_t_ms = {(hi['d_trk_ua'] - lo['d_trk_ua']) / (hi['d_vcmc_mv'] - lo['d_vcmc_mv']):.6g}")
        print(f"{pre}ts_worst_drift_mv = {max(r['drift_mv'] for r in rows):.6g}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
