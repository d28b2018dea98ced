#!/usr/bin/env python3
"""inner_loops.py: loop gain of the three feedback loops inside the leaf cells (issue 6, FR-3).

A command bench of signoff (signoff/vensettle.toml, bench inner_loops). It reads the cells as
signoff gives them ($SIGNOFF_NETLIST: the schematic now, Magic's extraction once drawn), writes a
copy with a Middlebrook probe at one gate of each loop, and simulates the whole stage held in p2
(benches/held_p2.inc, as the stage's own loop bench) in both modes at signoff's corner:
  s1cm      the first stage's local CM loop: o1a/o1b -> MCA/MCB against MCR -> vcmn -> MNL1/2 -> o1
  ota_rep   the OTA's replica follower loop: vr1 -> MRN -> rd -> MRF (follower, MRQ load) -> vr1
  bias_rep  its twin in the bias: vcmref -> MDR -> rdb -> MRFB (follower, MRQB and Cdr) -> vcmref
Figures (fast mode plain, low power with lp_ in front): LOOP_pm_deg, LOOP_fc_mhz, LOOP_dc_db,
LOOP_dc_sign (-1 = negative feedback), LOOP_op_v (the probed net's DC voltage) and op_out_cm_v
(the stage's output CM, to set beside loop_fast/loop_lp's). LOOP_dc_sign is the sign at 0.01 Hz:
where the circuit with the loop broken has a right-half-plane pole it reads +1 on a stable loop
(s1cm: the first stage's CM, left open, sits in a positive outer path through the tail's output
conductance; design failures notes), so a loop is judged by its margin and its DC gain.
Exits non-zero, and prints nothing of that mode, when a rule matches no device or a simulation or
measure fails.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()  # signoff starts a command in the project's root

# The rule table. Each loop is broken at the gates that one net drives: a gate is a pure
# capacitance (no DC current), so the 0 V source in series there cuts the loop without moving the
# operating point, and the break is exact. Devices are picked by nets, never by names (an
# extraction renumbers them); every matching line (one a finger, in an extraction) moves to the
# probe's load side. A MOS with its drain or source on the net as well is a diode (MCD, the
# mirror's input): it loads the driving side and stays there. Drain or source, since an
# extraction may write the two either way round.
#   (loop, subckt, instance path in the held-p2 deck, gate net, what stays on the driving side)
LOOPS = [
    ("s1cm", "ota", "xdut.xota", "vcmn", "diode"),      # MNL1/MNL2 gates; MCD stays
    ("ota_rep", "ota", "xdut.xota", "rd", "diode"),     # MRF gate
    ("bias_rep", "bias", "xdut.xbias", "rdb", "diode"),  # MRFB gate
]
MODES = [("", 0), ("lp_", 1)]  # figure prefix, lpmode
FIGURES = ["pm_deg", "fc_mhz", "dc_db", "dc_sign", "op_v"]


def join_lines(text):
    """A netlist's lines with SPICE continuation lines ('+ ...') joined: a device is one line.
    tracking_op.py and tracking_split.py import it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def run_deck(path, cwd, trouble=None):
    """ngspice -b on the deck PATH in CWD; its log (stdout and stderr) written beside the deck as
    .log, and returned with the exit status and the log's lines that TROUBLE (or the caller's own
    pattern) matches: the words in which ngspice reports a failure and still exits 0.
    tracking_op.py and tracking_split.py import it."""
    r = subprocess.run(["ngspice", "-b", path], cwd=cwd, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(path[:-3] + ".log", "w") as f:
        f.write(log)
    pat = trouble or TROUBLE
    return r.returncode, log, [l for l in log.splitlines() if pat.search(l)]


def load_net(net):
    return net + "_pbload"


def rewrite(text):
    """The cells with a probe per loop: the matching gates moved to NET_pbload, and at the end of
    the subckt vpb_LOOP (0 V, + on the load side) and ipb_LOOP (0 A into the driving net)."""
    lines = join_lines(text)
    out, sub, nets, moved = [], None, set(), {loop[0]: 0 for loop in LOOPS}
    for line in lines:
        tok = line.split()
        low = [t.lower() for t in tok]
        if low[:1] == [".subckt"]:
            sub, nets = low[1], set(low[2:])
        elif low[:1] == [".ends"] and sub:
            for name, cell, _, net, _ in LOOPS:
                if cell != sub:
                    continue
                if moved[name] == 0:
                    sys.exit(f"inner_loops: loop {name}: no MOS of {cell} has its gate on {net}")
                if load_net(net) in nets:
                    sys.exit(f"inner_loops: subckt {cell} already has a net {load_net(net)}")
                out.append(f"* inner_loops.py probe, loop {name}: {net} drives the moved gates")
                out.append(f"vpb_{name} {load_net(net)} {net} dc 0 ac 0")
                out.append(f"ipb_{name} 0 {net} dc 0 ac 0")
            sub = None
        elif sub and low and not low[0].startswith("*"):
            nets.update(t for t in low[1:] if "=" not in t)
            # a MOS: M or X line, drain gate source bulk, then a model named ...fet...
            if low[0][0] in "mx" and len(low) > 5 and "fet" in low[5]:
                d, g, s = low[1:4]
                for name, cell, _, net, stays in LOOPS:
                    if cell == sub and g == net and not (stays == "diode" and net in (d, s)):
                        tok[2] = load_net(net)
                        moved[name] += 1
                line = " ".join(tok)
        out.append(line)
    for name, cell, _, _, _ in LOOPS:
        if moved[name] == 0:
            sys.exit(f"inner_loops: loop {name}: no subckt {cell} in the netlist")
    return "\n".join(out) + "\n"


# One loop's measurement: voltage injection, then current injection, combined as in loop.inc.
# A = the driving net, B = the load side (the gates). Tv = -v(A)/v(B); i_B = -i(vpb) flows from
# A to B; Ti = (1 - i_B)/i_B; T = (Tv Ti - 1)/(Tv + Ti + 2), positive for negative feedback. The
# phase at crossover is wrapped into (-360, 0], PM = 180 + phase; DC figures at 0.01 Hz.
LOOP_BLOCK = """
* loop {name}
alter @v.{path}.vpb_{name}[acmag] = 1
ac dec 20 0.01 10g
let tv = -v({path}.{net})/v({path}.{load})
set pv = $curplot
alter @v.{path}.vpb_{name}[acmag] = 0
alter @i.{path}.ipb_{name}[acmag] = 1
ac dec 20 0.01 10g
alter @i.{path}.ipb_{name}[acmag] = 0
let ib = -i(v.{path}.vpb_{name})
let ti = (1 - ib)/ib
let t = ({{$pv}}.tv*ti - 1)/({{$pv}}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac m_fc_{name} when tmag=1 fall=1
meas ac m_ph_{name} find tph at=$&m_fc_{name}
let phw = m_ph_{name}
while phw > 0
  let phw = phw - 360
end
while phw <= -360
  let phw = phw + 360
end
let {pre}{name}_pm_deg = 180 + phw
let {pre}{name}_fc_mhz = m_fc_{name}/1e6
let {pre}{name}_dc_db = db(tmag[0])
let {pre}{name}_dc_sign = -real(t[0])/abs(real(t[0]))
print {pre}{name}_pm_deg
print {pre}{name}_fc_mhz
print {pre}{name}_dc_db
print {pre}{name}_dc_sign
"""

DECK = """* inner_loops.py: the loops inside ota and bias, {mode} mode, the stage held in p2
.include {header}
.include {cells}
.param lpmode = {lpmode}
.include {root}/spice/vensettle.spice
.include {root}/benches/held_p2.inc
{iref}.save {saves}
.control
set noaskquit
op
let {pre}op_out_cm_v = (v(outp) + v(outn))/2
print {pre}op_out_cm_v
{ops}
{loops}
.endc
.end
"""


def iref_line():
    """signoff's reference current where a sweep sets it (SIGNOFF_IREF_VAL), repeated after the
    bench includes (held_p2.inc and the others), whose 10 uA default would otherwise come after
    signoff's header and win. benches/model.py imports it."""
    v = [val for key, val in os.environ.items() if key.upper() == "SIGNOFF_IREF_VAL"]
    return f".param iref_val = {v[0]}\n" if v else ""


def deck(pre, lpmode, cells):
    saves = ["v(outp)", "v(outn)"]
    ops, loops = [], []
    for name, _, path, net, _ in LOOPS:
        saves += [f"v({path}.{net})", f"v({path}.{load_net(net)})", f"i(v.{path}.vpb_{name})"]
        ops.append(f"let {pre}{name}_op_v = v({path}.{net})\nprint {pre}{name}_op_v")
        loops.append(LOOP_BLOCK.format(name=name, path=path, net=net, load=load_net(net), pre=pre))
    return DECK.format(mode="low-power" if lpmode else "fast", header=os.environ["SIGNOFF_HEADER"],
                       cells=cells, lpmode=lpmode, root=ROOT, iref=iref_line(),
                       saves=" ".join(saves),
                       ops="\n".join(ops), loops="".join(loops), pre=pre)


# ngspice exits 0 after a failed measure or an unknown vector; its log says so in these words.
TROUBLE = re.compile(r"error|fail|warning|invalid|not available|no such|singular|too small|abort"
                     r"|unknown|can't|cannot|could not", re.I)


def parse(log, pre):
    """The figures of one mode: every expected name exactly once, finite, and a clean log."""
    bad = [l for l in log.splitlines() if TROUBLE.search(l)]
    want = [pre + "op_out_cm_v"] + [f"{pre}{loop[0]}_{f}" for loop in LOOPS for f in FIGURES]
    seen = {}
    for l in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", l)
        if m and m.group(1) in want:
            seen.setdefault(m.group(1), []).append(m.group(2))
    for name in want:
        vals = seen.get(name, [])
        if len(vals) != 1:
            bad.append(f"{name}: printed {len(vals)} times")
            continue
        try:
            if not math.isfinite(float(vals[0])):
                bad.append(f"{name} = {vals[0]}")
        except ValueError:
            bad.append(f"{name} = {vals[0]}: not a number")
    return ([] if bad else [(n, seen[n][0]) for n in want]), bad


def main():
    work = os.environ["SIGNOFF_DIR"]
    cells = os.path.join(work, "cells_probed.spice")
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        text = rewrite(f.read())
    with open(cells, "w") as f:
        f.write(text)
    failed = False
    for pre, lpmode in MODES:
        sp = os.path.join(work, f"inner_loops_{pre or 'fast_'}deck.sp")
        with open(sp, "w") as f:
            f.write(deck(pre, lpmode, cells))
        rc, log, _ = run_deck(sp, work)
        figures, bad = parse(log, pre)
        if rc != 0:
            bad.insert(0, f"ngspice exited with {rc}")
        if bad:
            failed = True
            print(f"inner_loops: {'low-power' if lpmode else 'fast'} mode failed ({sp[:-3]}.log):",
                  *bad[:20], sep="\n  ", file=sys.stderr)
            continue
        for name, value in figures:
            print(f"{name} = {value}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
