#!/usr/bin/env python3
"""tracking_split.py: the table and the plot of the tracking transistors' worth (issue 11, part 4),
from the tracking_split bench's files (benches/tracking_split.py writes tracking_split_fast.csv and
tracking_split_lp.csv into its run folder spec/tracking_split/CORNER/ of a signoff sim --out
folder). It simulates nothing.

    python3 doc/tracking_split.py RUN [--compare RUN2] [--corner tt] [--png FILE]

prints a Markdown table a mode (each share of the load mismatch: output CM error, vcmc - vcmref,
the injected current, the tracking pair's and the drivers' changes, the remainder and its two
parts, the tracking pair's share) and, with --png, draws one figure: the current changes against
the share in both modes, and the output CM error below, RUN solid and RUN2 (the comparison copy,
make sweep's tracking_split_cut) dashed. doc/datasheet.py calls table() and plot().
Plain Python 3 with matplotlib (Agg; Pillow, its own dependency, makes the PNG small).
"""
import argparse
import csv
import os
import re
import sys

MODES = [("fast", "fast mode"), ("lp", "low-power mode")]
BENCH = "tracking_split"


def folder(run, corner):
    return os.path.join(run, "spec", BENCH, corner)


def corners(run):
    d = os.path.join(run, "spec", BENCH)
    order = ["tt", "ss_cold", "ss_hot", "ff_cold"]  # the locked corners first, in the limits' order
    names = [n for n in os.listdir(d) if "_sample_" not in n] if os.path.isdir(d) else []
    return sorted(names, key=lambda n: (order.index(n) if n in order else len(order), n))


def read(run, corner):
    """{mode: [row dicts of floats]} of one run folder at CORNER; a missing file raises."""
    out = {}
    for mode, _ in MODES:
        fn = os.path.join(folder(run, corner), f"{BENCH}_{mode}.csv")
        if not os.path.isfile(fn):
            raise FileNotFoundError(f"{fn}: no such file (the bench's {mode} mode did not finish)")
        with open(fn, newline="") as f:
            out[mode] = [{k: float(v) for k, v in r.items()} for r in csv.DictReader(f)]
        if not out[mode]:
            raise ValueError(f"{fn}: no rows")
    return out


def netlist(run, corner):
    """'core extracted' or 'schematic', from the cells file that signoff wrote for the run."""
    fn = os.path.join(folder(run, corner), "cells.spice")
    if not os.path.isfile(fn):
        return "netlist not recorded"
    text = open(fn, errors="replace").read(200000)
    ext = sorted(set(re.findall(r"^\* (\w+), extracted by Magic\s*$", text, re.M)))
    return ("drawn cells extracted (" + ", ".join(ext) + "), sampler schematic") if ext else "every cell schematic"


def g(v, n=3):
    return "nan" if v != v else ("0" if v == 0 else f"{v:.{n}g}")


def table(data):
    """Markdown lines: one table a mode. The first share-0 row is the reference; the second
    (the return to 0 after -10 %) shows how well the state came back."""
    lines = []
    for mode, title in MODES:
        rows = data[mode]
        hi = next(r for r in rows if r["share_pct"] == 10)
        lo = next(r for r in rows if r["share_pct"] == -10)
        lines += [f"{title.capitalize()}: loads {g(rows[0]['i_ld_ua'], 4)} uA and tracking pair "
                  f"{g(rows[0]['i_tk_ua'], 4)} uA at share 0 (both sides), an idle share of "
                  f"{g(100 * rows[0]['i_tk_ua'] / rows[0]['i_ld_ua'])}%; from -10 to +10% the output CM "
                  f"moves {g((hi['cm_err_mv'] - lo['cm_err_mv']) / 20)} mV per 1% of mismatch, and the "
                  f"tracking pair's transconductance from vcmc (its current change over vcmc's, both sides) is "
                  f"{g((hi['d_trk_ua'] - lo['d_trk_ua']) / (hi['d_vcmc_mv'] - lo['d_vcmc_mv']))} mS.", "",
                  "| load share (%) | output CM - 0.9 V (mV) | vcmc - vcmref (mV) | injected (uA) | tracking pair (uA) "
                  "| drivers (uA) | remainder (uA) | of it, loads' output conductance (uA) | of it, CMFB and capacitors (uA) "
                  "| tracking pair's share (%) | CM drift, last two cycles (mV) |",
                  "|" + "---|" * 11]
        seen0 = False
        for r in rows:
            lab = f"{r['share_pct']:+g}" if r["share_pct"] else "0"
            if r["share_pct"] == 0:
                lab = "0 (return)" if seen0 else "0"
                seen0 = True
            lines.append("| " + " | ".join([lab, g(r["cm_err_mv"]), g(r["dep_mv"]), g(r["inj_ua"]), g(r["d_trk_ua"]),
                                            g(r["d_drv_ua"]), g(r["res_ua"]), g(r["res_gout_ua"]),
                                            g(r["res_other_ua"]),
                                            "-" if r["share_pct"] == 0 else g(r["trk_share_pct"]),
                                            g(r["drift_mv"], 2)]) + " |")
        lines.append("")
    return lines


def plot(series, out, title, note):
    """SERIES: [(label, data, linestyle)], data as read(); one PNG of 800 x 500 px."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image  # matplotlib's own dependency
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex=True)
    for col, (mode, mtitle) in enumerate(MODES):
        top, bot = axes[0][col], axes[1][col]
        for label, data, ls in series:
            rows = sorted((r for i, r in enumerate(data[mode])
                           if not (r["share_pct"] == 0 and i > 0)), key=lambda r: r["share_pct"])
            x = [r["share_pct"] for r in rows]
            for key, name, colour in (("inj_ua", "injected", "k"), ("d_trk_ua", "tracking pair", "tab:blue"),
                                      ("d_drv_ua", "drivers", "tab:green"), ("res_ua", "remainder", "tab:red")):
                top.plot(x, [r[key] for r in rows], ls=ls, color=colour, marker=".", lw=1,
                         label=f"{name} ({label})" if len(series) > 1 else name)
            bot.plot(x, [r["cm_err_mv"] for r in rows], ls=ls, color="tab:purple", marker=".", lw=1,
                     label=f"output CM - 0.9 V ({label})" if len(series) > 1 else "output CM - 0.9 V")
            bot.plot(x, [r["dep_mv"] for r in rows], ls=ls, color="tab:gray", marker=".", lw=1,
                     label=f"vcmc - vcmref ({label})" if len(series) > 1 else "vcmc - vcmref")
        top.set_title(mtitle, fontsize=8)
        top.set_ylabel("current change, both sides (uA)", fontsize=7)
        bot.set_ylabel("mV", fontsize=7)
        bot.set_xlabel("load mismatch, share of the loads' current (%)", fontsize=7)
        for ax in (top, bot):
            ax.grid(True, lw=0.3, color="#cccccc")
            ax.tick_params(labelsize=7)
            ax.legend(fontsize=5.5, loc="best")
    fig.suptitle(title, fontsize=9)
    fig.text(0.01, 0.005, note, fontsize=6, va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=100)
    plt.close(fig)
    with Image.open(out) as im:
        small = im.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    small.save(out, optimize=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("run", help="a signoff sim --out folder that ran the tracking_split bench")
    ap.add_argument("--compare", help="the comparison copy's run folder (drawn dashed)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--png", help="write the plot here")
    a = ap.parse_args()
    data = read(a.run, a.corner)
    print(f"The tracking transistors' worth at {a.corner}: {a.run} ({netlist(a.run, a.corner)})")
    print()
    print("\n".join(table(data)))
    series = [("design", data, "-")]
    if a.compare:
        cmp_data = read(a.compare, a.corner)
        print(f"Comparison copy at {a.corner}: {a.compare} ({netlist(a.compare, a.corner)})")
        print()
        print("\n".join(table(cmp_data)))
        series.append(("comparison copy", cmp_data, "--"))
    if a.png:
        plot(series, a.png, f"Second-stage load mismatch: where the current goes ({a.corner})",
             "Runs: " + a.run + (", " + a.compare if a.compare else ""))
        print(f"tracking_split.py: wrote {a.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as e:
        sys.exit(f"tracking_split.py: {e}")
