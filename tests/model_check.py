#!/usr/bin/env python3
"""model_check.py: do the model's rows catch a wrong model? (make model-check; outside CI)

For the healthy model and for each deliberate test bug in tests/cases/model_*.patch, a copy of the
project (build/model-check/CASE/, the build's netlists and layouts copied in) gets the patch, and
the model bench runs there at tt (signoff sim signoff/vensettle.toml model --corner tt -j 2). The
rows model_t_fast, model_t_lp, model_ratio_fast, model_ratio_lp and model_agree are judged from the
bench's figures against their limits in signoff/. Each case states what it should do (EXPECT): the
rows it must fail (the other new rows may fail too), or, where it names none, every new row met. A case that does not behave as stated
is listed as a miss; it does not stop the check. With --judge-only, the runs that the last full
check left in build/model-check/ are judged again, nothing is simulated. The check fails (exit 1) only where a case could
not run: a copy, a patch, a simulation or a figure missing.

Writes build/model-check/summary.md (the table, with the date and the tree's commit) and prints it.
"""
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "model-check")
NEW_ROWS = ["model_t_fast", "model_t_lp", "model_ratio_fast", "model_ratio_lp"]
ROWS = NEW_ROWS + ["model_agree"]
# what each case must do: the rows it fails (the other new rows pass)
EXPECT = {
    "healthy": [],
    "model_null": ["model_t_fast", "model_t_lp"],
    "model_tail_small": ["model_t_fast", "model_t_lp"],
    "model_tau_2pct": [],
    "model_tau_minus_2pct": [],
}


class CantRun(Exception):
    pass


def limits():
    """The rows' figures and limits, from signoff/vensettle.toml and the file it includes."""
    rows = {}
    with open(os.path.join(ROOT, "signoff", "vensettle.toml"), "rb") as f:
        cfg = tomllib.load(f)
    with open(os.path.join(ROOT, cfg["include"]), "rb") as f:
        lim = tomllib.load(f)
    for spec in cfg.get("spec", []) + lim.get("spec", []):
        if spec["name"] in ROWS:
            rows[spec["name"]] = spec
    missing = [r for r in ROWS if r not in rows]
    if missing:
        raise CantRun(f"rows not in signoff/: {missing}")
    return rows


def copy_tree(case):
    """The project without build/ and .git, with the built netlists and layouts copied in."""
    dst = os.path.join(OUT, case)
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(ROOT, dst, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    for sub in ("xschem", "layout"):
        src = os.path.join(ROOT, "build", sub)
        if not os.path.isdir(src):
            raise CantRun(f"build/{sub} is missing (make netlists layout)")
        shutil.copytree(src, os.path.join(dst, "build", sub))
    return dst


def run_case(case, rows, judge_only=False):
    dst = os.path.join(OUT, case) if judge_only else copy_tree(case)
    if case != "healthy" and not judge_only:
        patch = os.path.join(ROOT, "tests", "cases", case + ".patch")
        with open(patch) as f:
            r = subprocess.run(["patch", "-p1", "-d", dst], stdin=f, capture_output=True, text=True)
        if r.returncode:
            raise CantRun(f"{case}: the patch does not apply: {r.stdout}{r.stderr}")
    out = os.path.join("build", "signoff", "model_check")
    cmd = ["signoff", "sim", "signoff/vensettle.toml", "model", "--corner", "tt", "-j", "2",
           "--out", out]
    if not judge_only:
        r = subprocess.run(cmd, cwd=dst, capture_output=True, text=True)
        with open(os.path.join(OUT, case + ".log"), "w") as f:
            f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    log = os.path.join(dst, out, "spec", "model", "tt", "command.log")
    if not os.path.isfile(log):
        raise CantRun(f"{case}: no {log} (see {case}.log)")
    figs = {}
    for line in open(log):
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    res = {}
    for row in ROWS:
        name = rows[row]["figure"].split(".", 1)[1]
        if name not in figs:
            raise CantRun(f"{case}: the bench printed no {name} (see {case}.log)")
        v = figs[name]
        ok = ("min" not in rows[row] or v >= rows[row]["min"]) and \
             ("max" not in rows[row] or v <= rows[row]["max"])
        res[row] = (v, ok)
    return res


def main():
    judge_only = "--judge-only" in sys.argv[1:]
    rows = limits()
    cases = ["healthy"] + sorted(os.path.basename(p)[:-6] for p in os.listdir(os.path.join(ROOT, "tests", "cases"))
                                 if p.startswith("model_") and p.endswith(".patch"))
    os.makedirs(OUT, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "?"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    start = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    if judge_only:
        head = (f"tests/model_check.py --judge-only, {start}: the runs that the last make model-check left in "
                "build/model-check/ (each CASE.log names its command), judged again")
    else:
        head = (f"make model-check, {start}, tree {commit}{' with uncommitted changes' if dirty else ''}: "
                "signoff sim signoff/vensettle.toml model --corner tt -j 2 on a copy per case")
    lines = [head, "",
             "| case | expected to fail | " + " | ".join(ROWS) + " | caught by the new rows | as stated |",
             "|---|---|" + "---|" * len(ROWS) + "---|---|"]
    failed = []
    for case in cases:
        if case not in EXPECT:
            failed.append(f"{case}: no expectation in tests/model_check.py (EXPECT)")
            continue
        print(f"model-check: {case} ...", flush=True)
        try:
            res = run_case(case, rows, judge_only)
        except CantRun as e:
            failed.append(str(e))
            lines.append(f"| {case} | {', '.join(EXPECT[case]) or 'none'} | could not run: {e} |")
            continue
        fails = [r for r in NEW_ROWS if not res[r][1]]
        stated = all(r in fails for r in EXPECT[case]) if EXPECT[case] else not fails
        cells = [f"{res[r][0]:.4g} ({'met' if res[r][1] else 'fails'})" for r in ROWS]
        lines.append(f"| {case} | {', '.join(EXPECT[case]) or 'none'} | " + " | ".join(cells) +
                     f" | {'yes: ' + ', '.join(fails) if fails else 'no'} | {'yes' if stated else 'MISS'} |")
    lines += ["", "Rows: model_t_MODE is the worst relative difference of the settling times (%, at most "
              "5); model_ratio_MODE the error ratio at the sampling instant (0.8 to 1.25); model_agree "
              "the specification's row (% of FS, at most 0.02). A MISS is a case that did not do what "
              "it states; it is listed, not failed."]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(OUT, "summary.md"), "w") as f:
        f.write(text)
    print(text)
    for e in failed:
        print(f"model-check: could not run: {e}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CantRun as e:
        print(f"model-check: {e}", file=sys.stderr)
        sys.exit(1)
