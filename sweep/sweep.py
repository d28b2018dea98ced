#!/usr/bin/env python3
"""sweep.py: runs vensettle's sweeps outside CI and generates doc/sweeps.md from their results.

    python3 sweep/sweep.py run [SWEEP...]   run the sweeps (all, in order, or those named)
    python3 sweep/sweep.py doc              write doc/sweeps.md from the recorded runs

make sweep runs both. Each sweep is one `signoff sim` command on sweep/vensettle_sweep.toml;
signoff simulates and judges. This script only starts the commands, keeps what each printed
(build/sweep/NAME.log) with its command line, start and end (build/sweep/NAME.json), and turns
signoff's spec/values.csv, spec/table.md and its row lines into the tables of doc/sweeps.md. It
judges nothing itself: a row's status is signoff's, printed word for word; the offset statistics
(mean, sigma, worst) are arithmetic on the samples' values for rows that have no limit.
A sweep that did not run, or whose command failed or left no values, is written down as such.
SWEEP_J sets signoff's -j (default 2).
A sweep named in PATCHED runs on a copy of the tree with a patch applied (the tracking split's
comparison): the tree's tracked files as they stand, copied to build/sweep/NAME.tree, patched
(patch -p1), rebuilt there (make netlists layout) and simulated there, its results in
build/sweep/NAME like any sweep's. Where the patch is not in the tree the sweep is recorded as not
run, with that reason, and `run` exits non-zero.
"""
import csv
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "sweep/vensettle_sweep.toml"
OUT = "build/sweep"
DOC = "doc/sweeps.md"

ALL_BENCHES = ["step_fast", "step_lp", "loop_fast", "loop_lp", "noise_fast", "noise_lp", "switches",
               "cmfb_check", "icm", "ota_dc", "mode_change", "inner_loops", "tracking_op"]
IREF_BENCHES = ["step_fast", "step_lp", "loop_fast", "loop_lp", "noise_fast", "noise_lp", "icm"]
LOCKED = "tt,ss_cold,ss_hot,ff_cold"

# name, title, benches, arguments, netlist (words for the document). Run in this order.
SWEEPS = [
    ("corners", "Skew corners sf and fs (1.8 V, 27 C; 1.62 V at -40 and 125 C), and ff at 125 C (1.98 V)",
     ALL_BENCHES, ["--corner", "sf,fs,ff_125,sf_cold,sf_hot,fs_cold,fs_hot", "--samples", "0"],
     "core extracted (ota, cmfb, bias), sampler schematic"),
    ("iref", "Reference current at 9 and 11 uA (10 uA +-10%) at the four locked corners", IREF_BENCHES,
     ["--corner", LOCKED, "--at", "iref_val=9u,11u", "--samples", "0"],
     "core extracted (ota, cmfb, bias), sampler schematic"),
    ("mismatch_ss_cold", "Mismatch, fast mode, 200 fixed-seed samples at ss_cold", ["step_fast"],
     ["--corner", "ss_cold", "--samples", "200", "--schematic"], "schematic (every cell)"),
    ("mismatch_ss_hot", "Mismatch, fast mode, 100 fixed-seed samples at ss_hot", ["step_fast"],
     ["--corner", "ss_hot", "--samples", "100", "--schematic"], "schematic (every cell)"),
    ("mismatch_lp_ss_cold", "Mismatch, low-power mode, 200 fixed-seed samples at ss_cold", ["step_lp"],
     ["--corner", "ss_cold", "--samples", "200", "--schematic"], "schematic (every cell)"),
    ("mismatch_lp_ss_hot", "Mismatch, low-power mode, 100 fixed-seed samples at ss_hot", ["step_lp"],
     ["--corner", "ss_hot", "--samples", "100", "--schematic"], "schematic (every cell)"),
    ("spot_fast_ss_cold", "Mismatch on the extracted core, fast mode, 20 fixed-seed samples at ss_cold",
     ["step_fast"], ["--corner", "ss_cold", "--samples", "20"],
     "core extracted (ota, cmfb, bias), sampler schematic"),
    ("spot_lp_ss_cold", "Mismatch on the extracted core, low-power mode, 20 fixed-seed samples at ss_cold",
     ["step_lp"], ["--corner", "ss_cold", "--samples", "20"],
     "core extracted (ota, cmfb, bias), sampler schematic"),
    ("offset_tt_lp", "Offset, low-power mode, 150 fixed-seed samples at tt", ["step_lp"],
     ["--corner", "tt", "--samples", "150", "--schematic"], "schematic (every cell)"),
    ("offset_tt_fast", "Offset, fast mode, 200 fixed-seed samples at tt", ["step_fast"],
     ["--corner", "tt", "--samples", "200", "--schematic"], "schematic (every cell)"),
    ("model_corners", "The model against the transistors at sf, fs and ff at 125 C", ["model"],
     ["--corner", "sf,fs,ff_125", "--samples", "0"],
     "core extracted (ota, cmfb, bias), sampler schematic"),
    ("tracking_split", "The tracking transistors' worth: a second-stage load mismatch of -10 to +10% "
     "and where its current goes, at the four locked corners", ["tracking_split"],
     ["--corner", LOCKED, "--samples", "0"], "core extracted (ota, cmfb, bias), sampler schematic"),
    ("tracking_split_cut", "The same on a copy whose tracking pair's share is cut to the first cut's "
     "(the comparison)", ["tracking_split"], ["--corner", LOCKED, "--samples", "0"],
     "the patched copy's core extracted (ota, cmfb, bias), sampler schematic"),
]

# Sweeps run on a patched copy of the tree: name -> its patch (patch -p1, from the tree's top).
# The comparison's patch puts the second stage's split back at the first cut's (the tracking pair
# MTA/MTB at six fingers, the drivers at eleven), in the schematic and the drawn core alike; it is
# also the planted fault of signoff/vensettle.toml for the rows tracking_share and
# tracking_gm_ratio, whose first lines say so.
PATCHED = {"tracking_split_cut": "tests/faults/tracking_first_cut_split.patch"}

# Rows whose figures are the datasheet's offset: no limit, summarised as mean, sigma and worst.
OFFSET_ROWS = ["offset_fast", "offset_lp"]
MISS_WORDS = ("missed", "failed", "not measured")   # signoff's row-line words for a row not met
# The plan's bar for the output CM under mismatch (architecture, section 4; issue 11): every sample
# within 30 mV, beside the specification's 60 mV. Samples past it are listed by seed.
PLAN_BARS = {"mismatch_cm": 30.0, "mismatch_cm_lp": 30.0}
LIMITS = {}  # row -> (min, max, statistic), filled by load_rows


def command(name):
    for n, _, benches, args, _ in SWEEPS:
        if n == name:
            # a patched sweep runs in its copy, build/sweep/NAME.tree: its folder is ../NAME from there
            out = f"../{name}" if name in PATCHED else f"{OUT}/{name}"
            return (["signoff", "sim", CONFIG] + benches + args
                    + ["-j", os.environ.get("SWEEP_J", "2"), "--out", out])
    raise SystemExit(f"sweep.py: no sweep named {name}")


def patched_copy(name, log):
    """The patched copy of the tree for sweep NAME, built; (folder, None) or (None, the reason)."""
    patch = PATCHED[name]
    if not os.path.isfile(os.path.join(ROOT, patch)):
        return None, (f"{patch} is not in the tree (the comparison's patch, written once the tracking "
                      "pair's new sizes are fixed)")
    copy = os.path.join(ROOT, OUT, name + ".tree")
    shutil.rmtree(copy, ignore_errors=True)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for f in files.stdout.split("\0"):
        if f and os.path.lexists(os.path.join(ROOT, f)):
            os.makedirs(os.path.dirname(os.path.join(copy, f)), exist_ok=True)
            shutil.copy2(os.path.join(ROOT, f), os.path.join(copy, f), follow_symlinks=False)
    for step in (["patch", "-p1", "-d", copy, "-i", os.path.join(ROOT, patch)],
                 ["make", "-C", copy, "netlists", "layout"]):
        log.write("$ " + " ".join(step) + "\n")
        p = subprocess.run(step, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(p.stdout)
        if p.returncode != 0:
            return None, f"`{' '.join(step)}` exited {p.returncode} (see {OUT}/{name}.log)"
    return copy, None


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def tree():
    """The commit that the sweep runs on, and whether the worktree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git worktree"
    return head + (" with uncommitted changes" if dirty else "")


def run(names):
    os.makedirs(OUT, exist_ok=True)
    worst = 0
    for name in names or [s[0] for s in SWEEPS]:
        cmd = command(name)
        meta = {"command": " ".join(cmd), "start": now(), "tree": tree()}
        print(f"== sweep {name}: {meta['command']}", flush=True)
        with open(f"{OUT}/{name}.log", "w") as log:
            cwd, why = ROOT, None
            if name in PATCHED:
                meta["patch"] = PATCHED[name]
                cwd, why = patched_copy(name, log)
            if why:
                print(f"sweep.py: {name} not run: {why}", flush=True)
                rc = 1
                meta["not_run"] = why
            else:
                p = subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for line in p.stdout:
                    sys.stdout.write(line)
                    log.write(line)
                    log.flush()
                rc = p.wait()
        meta.update(end=now(), exit=rc)
        with open(f"{OUT}/{name}.json", "w") as f:
            json.dump(meta, f, indent=1)
        worst = max(worst, rc)
    return worst


def load_rows():
    """Each row's name -> (about, limit words, stretch, own corners), from the configuration and its
    includes (words for the tables only; signoff judges)."""
    rows = {}

    def read(path):
        with open(os.path.join(ROOT, path), "rb") as f:
            t = tomllib.load(f)
        if "include" in t:
            for inc in ([t["include"]] if isinstance(t["include"], str) else t["include"]):
                read(inc)
        for r in t.get("spec", []):
            lim = []
            if "min" in r:
                lim.append(f"at least {r['min']:g}")
            if "max" in r:
                lim.append(f"at most {r['max']:g}")
            rows[r["name"]] = (r.get("about", r["name"]), ", ".join(lim) or "no limit", r.get("stretch", False),
                               ", ".join(r["corners"]) if "corners" in r else "all")
            LIMITS[r["name"]] = (r.get("min"), r.get("max"), r.get("statistic"))

    read(CONFIG)
    return rows


def minutes(meta):
    t = [datetime.datetime.strptime(meta[k], "%Y-%m-%d %H:%M:%S UTC") for k in ("start", "end")]
    return f"{(t[1] - t[0]).total_seconds() / 60:.1f}"


def fmt(v):
    return f"{v:.4g}"


def mean_sigma(vs):
    """Mean and sigma over n - 1 of the values VS (sigma nan for fewer than two)."""
    n = len(vs)
    mean = sum(vs) / n
    return mean, math.sqrt(sum((v - mean) ** 2 for v in vs) / (n - 1)) if n > 1 else float("nan")


def sweep_section(name, title, netlist, rows):
    """The sweep's section of the document, and its rows not met (lines of the summary table)."""
    out, misses = [f"## {title}", ""], []
    meta_path, csv_path = f"{ROOT}/{OUT}/{name}.json", f"{ROOT}/{OUT}/{name}/spec/values.csv"
    if not os.path.exists(meta_path):
        return out + [f"Not run: `{' '.join(command(name))}` was not started in this session (see "
                      "'What was not run').", ""], misses
    meta = json.load(open(meta_path))
    if "not_run" in meta:
        return out + [f"Not run ({meta['start']}): {meta['not_run']}. Its command would be "
                      f"`{meta['command']}`" + (f", on a copy of the tree with {meta['patch']} applied"
                                                 if "patch" in meta else "") + ".", ""], \
            misses + [f"| {name} | (the whole sweep) | - | - | not run | {meta['not_run']} |"]
    out += [f"Command: `{meta['command']}`" + (f", run in a copy of the tree with {meta['patch']} applied "
                                                f"({OUT}/{name}.tree)" if "patch" in meta else ""), "",
            f"Run {meta['start']} to {meta['end']} ({minutes(meta)} min), exit status {meta['exit']} "
            "(signoff sim exits 1 when a row is missed); netlist: {netlist}.".replace("{netlist}", netlist)
            + (f" Tree: {meta['tree']}." if "tree" in meta else ""), ""]
    log = open(f"{ROOT}/{OUT}/{name}.log").read().splitlines()
    if not os.path.exists(csv_path):
        return out + ["**Crashed or stopped: no spec/values.csv.** Last lines that signoff printed:", "",
                      "```"] + log[-15:] + ["```", ""], misses
    values = {}
    wheres = []
    hot = set()
    for r in csv.DictReader(open(csv_path)):
        # the noise rows' locked at = {temp = 125} shows in 'where' as temp=125: one column a corner
        w = " ".join(t for t in r["where"].split() if t != "temp=125")
        if w != r["where"]:
            hot.add(r["row"])
        values.setdefault(r["row"], {})[w] = (float(r["value"]) if r["value"] not in ("", "nan") else
                                              r["value"], r["unit"])
        if " sample " not in w and w not in wheres:
            wheres.append(w)
    status = {}
    for line in log:
        m = re.match(r"row (\S+), (.*)$", line)
        if m:
            status[m.group(1)] = m.group(2)
    plain = [r for r in values if not any(" sample " in w for w in values[r])]
    if plain:
        out += ["| row | row's own corners | limit | unit | " + " | ".join(wheres) + " | signoff | signoff's row line |",
                "|---|---|---|---|" + "---|" * len(wheres) + "---|---|"]
        for r in plain:
            about, lim, stretch, own = rows.get(r, (r, "?", False, "?"))
            unit = next(iter(values[r].values()))[1]
            cells = [fmt(values[r][w][0]) if w in values[r] and isinstance(values[r][w][0], float)
                     else (str(values[r][w][0]) if w in values[r] else "-") for w in wheres]
            st = status.get(r, "no row line printed")
            word, _, rest = st.partition(":")
            label = r + (" (stretch)" if stretch else "") + (" (at 125 C)" if r in hot else "")
            out.append(f"| {label} | {own} | {lim} | {unit} | " + " | ".join(cells) + f" | {word} | {rest.strip()} |")
            if word.startswith(MISS_WORDS):
                misses.append(f"| {name} | {label} | {own} | {lim} {unit} | {word} | {rest.strip()} |")
        out.append("")
    sampled = [r for r in values if r not in plain]
    if sampled:
        out += ["Mismatch rows (every sample; samples are signoff's fixed seeds 1 to N):", "",
                "| row | limit | unit | corner | samples | mean | sigma (n-1) | least | greatest | signoff's verdict on the row |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for r in sampled:
            about, lim, stretch, own = rows.get(r, (r, "?", False, "?"))
            by = {}
            for w, (v, unit) in values[r].items():
                by.setdefault(w.split(" sample ")[0], []).append(v)
            for c, vs in by.items():
                vs = [v for v in vs if isinstance(v, float)]
                n = len(vs)
                mean, sig = mean_sigma(vs)
                out.append(f"| {r}{' (no limit)' if r in OFFSET_ROWS else ''} | {lim} | {unit} | {c} | {n} | "
                           f"{fmt(mean)} | {fmt(sig)} | {fmt(min(vs))} | {fmt(max(vs))} | {status.get(r, 'no row line printed')} |")
        # every sample outside its row's limit (rows judged sample by sample) or the plan's bar
        for r in sampled:
            lo, hi, stat = LIMITS.get(r, (None, None, None))
            if stat:
                continue
            for bar, words in ((hi, "its limit"), (PLAN_BARS.get(r), "the plan's bar")):
                if bar is None:
                    continue
                out_of = [(w, v) for w, (v, _) in values[r].items()
                          if " sample " in w and isinstance(v, float) and v > bar]
                if lo is not None and words == "its limit":
                    out_of += [(w, v) for w, (v, _) in values[r].items()
                               if " sample " in w and isinstance(v, float) and v < lo]
                if out_of:
                    out.append(f"- {r}: {len(out_of)} sample(s) past {words} ({bar:g}): " + ", ".join(
                        f"{w.split(' sample ')[0]} seed {w.split(' sample ')[1]} {fmt(v)}" for w, v in
                        sorted(out_of, key=lambda t: -t[1])) + ".")
                else:
                    out.append(f"- {r}: no sample past {words} ({bar:g}).")
        for r in sampled:
            st = status.get(r, "no row line printed")
            word, _, rest = st.partition(":")
            if word.startswith(MISS_WORDS):
                misses.append(f"| {name} | {r} | {rows.get(r, (0, 0, 0, '?'))[3]} | {rows.get(r, (0, '?'))[1]} | {word} | {rest.strip()} |")
        out.append("")
        offs = [r for r in sampled if r in OFFSET_ROWS]
        if offs:
            out += ["Output offset before trim (offset_mv = 1000 (vfp + vfn)/2 of the step bench): the worst "
                    "is the sample of largest magnitude, with its sign."]
            for r in offs:
                by = {}
                for w, (v, unit) in values[r].items():
                    by.setdefault(w.split(" sample ")[0], []).append((v, w))
                for c, vs in by.items():
                    vals = [v for v, _ in vs if isinstance(v, float)]
                    n = len(vals)
                    mean, sig = mean_sigma(vals)
                    wv, ww = max(((v, w) for v, w in vs if isinstance(v, float)), key=lambda t: abs(t[0]))
                    out.append(f"- {r} at {c}: mean {fmt(mean)} mV, sigma {fmt(sig)} mV (n-1), worst {fmt(wv)} mV "
                               f"({ww}), {n} samples.")
            out.append("")
    if any(n == name and "tracking_split" in b for n, _, b, _, _ in SWEEPS):
        out += tracking_tables(name)
    return out, misses


def tracking_tables(name):
    """The tracking_split bench's table at each corner of the sweep (doc/tracking_split.py)."""
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import tracking_split as ts
    run = os.path.join(ROOT, OUT, name)
    out = []
    cs = ts.corners(run)
    if not cs:
        return ["**No tracking_split run folder** under this sweep's spec/.", ""]
    for c in cs:
        out += [f"### {c}: where a second-stage load mismatch's current goes ({ts.netlist(run, c)})", ""]
        try:
            out += ts.table(ts.read(run, c))
        except (OSError, ValueError) as e:
            out += [f"**No table at {c}**: {e}", ""]
    return out


def doc():
    rows = load_rows()
    lines = [
        "# vensettle sweeps",
        "",
        "Generated by `make sweep` (sweep/sweep.py, from the runs under build/sweep/ that `python3 "
        "sweep/sweep.py run` made); `python3 sweep/sweep.py doc` rewrites it from those runs. Do not "
        "edit by hand.",
        "",
        "These sweeps run outside CI (issue 7, part 3). Each is one `signoff sim` command on "
        "sweep/vensettle_sweep.toml, which includes signoff/vensettle.toml whole and adds the corners sf, "
        "fs (1.8 V, 27 C, the kit's typical resistors and capacitors) and ff_125 (ff, 1.98 V, 125 C, "
        "low resistors and capacitors), and two recording rows without a limit for the output offset. "
        "signoff simulates and judges; the verdict column is signoff's row line as printed. The values "
        "come from each run's spec/values.csv. A row's verdict covers all the corners of that run. "
        "Rows that a sweep does not apply to are not run there (see each sweep's command). Noise rows "
        "carry the locked at = {temp = 125}: they are simulated at 125 C at every corner. Mismatch: "
        "signoff's fixed seeds, sample k with `.option seed=k` (the nominal run has seed 1), no --seed "
        "given.",
        "",
        "signoff's values.csv says 'schematic' in its netlist column, and its row lines 'met on the "
        "schematic', whenever any cell is a schematic (the sampler, not drawn, always is); the netlist "
        "named under each sweep is the command's: without --schematic the drawn cells ota, cmfb and "
        "bias are their extracted layouts (Magic, capacitance), with --schematic every cell is its "
        "schematic.",
        "",
    ]
    body, misses = [], []
    for name, title, _, _, netlist in SWEEPS:
        section, missed = sweep_section(name, title, netlist, rows)
        body += section
        misses += missed
    lines += ["## Rows not met", "",
              "Every row that signoff did not call met in a sweep (its row line; the worst corner and "
              "the count outside the limit are signoff's). A row judged outside its own corners (for "
              "example power_lp at ff_125) is a record, not a sign-off failure.", ""]
    if misses:
        lines += ["| sweep | row | row's own corners | limit | signoff | signoff's row line |",
                  "|---|---|---|---|---|---|"] + misses + [""]
    else:
        lines += ["None in the sweeps that ran.", ""]
    lines += body
    notrun = [n for n, *_ in SWEEPS if not os.path.exists(f"{ROOT}/{OUT}/{n}.json")]
    lines += ["## What was not run", ""]
    if notrun:
        lines += [f"- {n}: not started in the session that wrote this file (time)." for n in notrun]
    else:
        lines += ["- Every sweep above was started; crashes and misses are recorded in its section. What the "
                  "sweeps leave out by choice is in the notes below."]
    extra = os.path.join(ROOT, "sweep", "notes.md")
    if os.path.exists(extra):
        lines += [""] + open(extra).read().rstrip().splitlines()
    lines.append("")
    with open(os.path.join(ROOT, DOC), "w") as f:
        f.write("\n".join(lines))
    print(f"sweep.py: wrote {DOC}")


if __name__ == "__main__":
    os.chdir(ROOT)
    if len(sys.argv) >= 2 and sys.argv[1] == "run":
        sys.exit(run(sys.argv[2:]))
    elif len(sys.argv) == 2 and sys.argv[1] == "doc":
        doc()
    else:
        raise SystemExit(__doc__)
