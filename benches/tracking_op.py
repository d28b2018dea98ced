#!/usr/bin/env python3
"""tracking_op.py: the second stage's current split and the CM sense tail's headroom, held in p2
(issue 11, RR-1 and RR-2; architecture, section 3: the tracking path's range and gm).

A command bench of signoff (signoff/vensettle.toml, bench tracking_op). It reads the cells as
signoff gives them ($SIGNOFF_NETLIST: the drawn cells extracted, or the schematics) and simulates
the whole stage held in p2 (benches/held_p2.inc, as the loop bench does) in both modes at
signoff's corner, one operating point each. The OTA's transistors are picked by their nets, never
by their names (an extraction renumbers them and writes every finger as a device of its own):
  load      pfet, gate vbp, drain or source on outp or outn   (MLA, MLB)
  driver    gate o1a or o1b, drain or source on outp or outn  (MN2A, MN2B)
  tracking  gate vcmc, drain or source on outp or outn        (MTA, MTB)
  tail_cm   gate vbp, drain or source on sc                   (MCT, the first stage's CM-sense tail)
and each finger's id, gm, vds and vdsat are read from its operating point (@m...[...]).
Figures (fast mode plain, low power with lp_ in front):
  tracking_share    sum |id| of the tracking fingers over that of the loads: the tracking pair's
                    idle share of the second-stage load (range: at least 0.4)
  gm_ratio          sum gm of the tracking fingers over that of the drivers, gm_t / gm2 (a first-
                    stage CM offset reaches the output at gm2 / gm_t)
  mct_headroom_mv   the least VSD - Vdsat over the CM-sense tail's fingers, in mV
  i_load_ua, i_track_ua, i_drv_ua   the currents of both sides together, in uA
  o1_cm_offset_mv   the first stage's output CM less the replica's target vr1, in mV
  out_cm_err_mv     the held output CM less 0.9 V, in mV (the CMFB's DC path of held_p2.inc makes
                    it vcmc's departure from vcmref)
Exits non-zero, and prints nothing of that mode, when a group matches no device or a simulation
fails or a figure is missing.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from inner_loops import iref_line, join_lines, run_deck  # noqa: E402  (benches/, this script's folder)

ROOT = os.getcwd()  # signoff starts a command in the project's root
PATH = "xdut.xota"
OUTS = {"outp", "outn"}
MODES = [("", 0), ("lp_", 1)]  # figure prefix, lpmode
FIGURES = ["tracking_share", "gm_ratio", "mct_headroom_mv", "i_load_ua", "i_track_ua",
           "i_drv_ua", "o1_cm_offset_mv", "out_cm_err_mv"]


def group(kind, d, g, s, model):
    """Which group a MOS of the ota belongs to, by its nets (None: none)."""
    ds = {d, s}
    if g == "vbp" and "pfet" in model and ds & OUTS:
        return "load"
    if g in ("o1a", "o1b") and ds & OUTS:
        return "driver"
    if g == "vcmc" and ds & OUTS:
        return "tracking"
    if g == "vbp" and "sc" in ds:
        return "tail_cm"
    return None


def devices(text):
    """(group, instance, model) of every MOS line of subckt ota, continuation lines joined."""
    out, sub = [], None
    for line in join_lines(text):
        low = line.lower().split()
        if low[:1] == [".subckt"]:
            sub = low[1]
        elif low[:1] == [".ends"]:
            sub = None
        elif sub == "ota" and low and low[0][0] == "x" and len(low) > 5 and "fet" in low[5]:
            grp = group(low[0], low[1], low[2], low[3], low[5])
            if grp:
                out.append((grp, low[0], low[5]))
    return out


DECK = """* tracking_op.py: the second stage's current split, {mode} mode, the stage held in p2
.include {header}
.include {cells}
.param lpmode = {lpmode}
.include {root}/spice/vensettle.spice
.include {root}/benches/held_p2.inc
{iref}.save v(outp) v(outn) v({p}.o1a) v({p}.o1b) v({p}.vr1) {saves}
.control
set noaskquit
op
{lets}
print {names}
.endc
.end
"""


def deck(pre, lpmode, cells, devs):
    saves, lets, names = [], [], []
    for k, (_, inst, model) in enumerate(devs):
        for q in ("id", "gm", "vds", "vdsat"):
            ref = f"@m.{PATH}.{inst}.m{model}[{q}]"
            saves.append(ref)
            lets.append(f"let d{k}_{q} = {ref}")
            names.append(f"d{k}_{q}")
    lets.append(f"let o1cm_v = (v({PATH}.o1a) + v({PATH}.o1b))/2 - v({PATH}.vr1)")
    lets.append("let outcm_v = (v(outp) + v(outn))/2 - 0.9")
    names += ["o1cm_v", "outcm_v"]
    return DECK.format(mode="low-power" if lpmode else "fast", header=os.environ["SIGNOFF_HEADER"],
                       cells=cells, lpmode=lpmode, root=ROOT, iref=iref_line(), p=PATH,
                       saves=" ".join(saves), lets="\n".join(lets), names=" ".join(names))


def figures(log, devs):
    vals = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        vals.setdefault(m.group(1), []).append(m.group(2))
    got, bad = {}, []
    for name in [f"d{k}_{q}" for k in range(len(devs)) for q in ("id", "gm", "vds", "vdsat")] + [
            "o1cm_v", "outcm_v"]:
        v = vals.get(name, [])
        try:
            x = float(v[0]) if len(v) == 1 else math.nan
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            bad.append(f"{name}: {v}")
        got[name] = x
    if bad:
        return None, bad
    tot = {g: {"id": 0.0, "gm": 0.0} for g in ("load", "driver", "tracking", "tail_cm")}
    head = []
    for k, (grp, _, _) in enumerate(devs):
        tot[grp]["id"] += abs(got[f"d{k}_id"])
        tot[grp]["gm"] += abs(got[f"d{k}_gm"])
        if grp == "tail_cm":
            head.append(abs(got[f"d{k}_vds"]) - abs(got[f"d{k}_vdsat"]))
    return {
        "tracking_share": tot["tracking"]["id"] / tot["load"]["id"],
        "gm_ratio": tot["tracking"]["gm"] / tot["driver"]["gm"],
        "mct_headroom_mv": 1000 * min(head),
        "i_load_ua": 1e6 * tot["load"]["id"],
        "i_track_ua": 1e6 * tot["tracking"]["id"],
        "i_drv_ua": 1e6 * tot["driver"]["id"],
        "o1_cm_offset_mv": 1000 * got["o1cm_v"],
        "out_cm_err_mv": 1000 * got["outcm_v"],
    }, []


def main():
    work = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        devs = devices(f.read())
    missing = [g for g in ("load", "driver", "tracking", "tail_cm") if not any(d[0] == g for d in devs)]
    if missing:
        sys.exit(f"tracking_op: no MOS of subckt ota matches group(s) {', '.join(missing)}")
    failed = False
    for pre, lpmode in MODES:
        sp = os.path.join(work, f"tracking_op_{pre or 'fast_'}deck.sp")
        with open(sp, "w") as f:
            f.write(deck(pre, lpmode, os.environ["SIGNOFF_NETLIST"], devs))
        rc, log, bad = run_deck(sp, work)
        figs, bad2 = figures(log, devs)
        bad += bad2
        if rc != 0:
            bad.insert(0, f"ngspice exited with {rc}")
        if bad:
            failed = True
            print(f"tracking_op: {'low-power' if lpmode else 'fast'} mode failed ({sp[:-3]}.log):",
                  *bad[:20], sep="\n  ", file=sys.stderr)
            continue
        for name in FIGURES:
            print(f"{pre}{name} = {figs[name]:.6g}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
