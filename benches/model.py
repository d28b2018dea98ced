#!/usr/bin/env python3
"""model.py: the vensettle Python model against the transistors, at one corner (command bench).

A command bench of signoff (signoff/vensettle.toml, bench model). It runs block simulations of the
cells as signoff gives them ($SIGNOFF_NETLIST: the drawn cells extracted, the sampler schematic),
fits the parameters of model/vensettle_model.py from them, runs the model's step in both modes,
runs one transistor step a mode, and prints (figures; low power with lp_ in front where both):
  agree_pct_fs        100 |e_model - e_transistor| / 1.6 V, signed errors at the sampling instant,
                      worst of both polarities and both modes (the row model_agree)
  fast_agree_pct_fs, lp_agree_pct_fs  the same a mode
  t_diff_worst_pct    the times at which the settling error falls below 0.1, 0.05 and 0.02% of
                      FS for good (tLEV_POL_tran_ns, tLEV_POL_model_ns; LEV 0p1, 0p05, 0p02, POL
                      pos or neg), model against transistors: the worst 100 |t_m / t_t - 1| (the
                      rows model_t_fast and model_t_lp)
  ratio_row           the settling error at the sampling instant, model over transistors
                      (err_ratio_POL), where the transistors' is above ten times floor_pct_fs (the
                      change of their error when the step deck's reltol is halved); below it,
                      1 + |e_model| / (4 floor) (the rows model_ratio_fast and model_ratio_lp)
  sfdr_db, snr_db     the model at 4 MS/s, a coherent 4096-sample sine at 0.99 of full scale,
                      noise off (SFDR, row sfdr_model) and on (SNR, seeded draws)
  every fitted parameter, the model's gain error, HD3 and CM error beside the transistors', and
  the power of each block in the transistor step.
Block runs a mode (decks written into $SIGNOFF_DIR, each through $SIGNOFF_HEADER):
  held   the stage held in p2 (benches/loop.inc): differential and CM loop gains, beta at 1 MHz,
         the operating point with the second stage's and tail's currents (ammeters written into a
         copy of the ota), the CM current response r_cm, and held at +-FS (DC current into the
         summing nodes) the DM response to a CM current (k_cd)
  noise  benches/noise.inc: Cs + Cf + Cin and Cf (held p1), Cs (held p1, input AC), the p2 .noise
  otadc  the OTA alone (benches/ota_fixture.inc): incremental gain over the output swing
  slew   the stage held in p2, a full-scale charge step into the summing nodes, the DC paths
         cancelled from 5 ns on: each side's largest rising and falling rate; the model's CM
         terms (pc1, kappa) fitted to its +FS step, the slewing aftermath (its rates and weights) to
         its +FS and -FS steps
  step   the transistor step (benches/step.inc with the deck's own timing from step_fast.sp and
         step_lp.sp), with an ammeter in each block's supply; and the same deck with reltol
         halved (step_half), for the numerical floor
Files left in $SIGNOFF_DIR for the datasheet: params.json, settle_fast.csv, settle_lp.csv,
loop_fast.csv, loop_lp.csv, noise_fast.csv, noise_lp.csv, spectrum.csv, equations.md.
Exits non-zero, printing no figure, when a simulation fails or a parameter can't be fitted.
"""
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()  # signoff starts a command in the project's root
sys.path.insert(0, os.path.join(ROOT, "model"))
import vensettle_model as vm  # noqa: E402
# signoff's reference current where a sweep sets it, repeated after the bench includes
from inner_loops import iref_line  # noqa: E402  (benches/, this script's folder)

WORK = os.environ.get("SIGNOFF_DIR", "")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
MODES = [("fast", 0, "benches/step_fast.sp"), ("lp", 1, "benches/step_lp.sp")]
VIN_FS = 0.4          # V, differential input full scale (+-0.2 V a side in the step bench)


class Failed(Exception):
    pass


# ---- netlist copies -------------------------------------------------------------------------

# Ammeters in the ota: (net, gate, kind) -> the MOS of subckt ota with that gate and a drain or
# source on the net move that terminal to NET_am, and vam_NET (0 V) joins NET_am to NET.
#   outp/outn with gate vbp, pfet: the second stage's loads (I2 a side)
#   s with gate vbp, pfet: the tail of the input pair
AMMETERS = [("outp", "vbp", "pfet"), ("outn", "vbp", "pfet"), ("s", "vbp", "pfet")]


def probed_cells(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, sub, moved = [], None, {a[0]: 0 for a in AMMETERS}
    for line in lines:
        tok = line.split()
        low = [t.lower() for t in tok]
        if low[:1] == [".subckt"]:
            sub = low[1]
        elif low[:1] == [".ends"] and sub == "ota":
            for net, _, _ in AMMETERS:
                out.append(f"vam_{net} {net}_am {net} 0")
            sub = None
        elif sub == "ota" and low and low[0][0] in "mx" and len(low) > 5 and "fet" in low[5]:
            d, g, s = low[1:4]
            for net, gate, kind in AMMETERS:
                if g == gate and kind in low[5] and net in (d, s):
                    i = 1 if d == net else 3
                    tok[i] = net + "_am"
                    moved[net] += 1
            line = " ".join(tok)
        out.append(line)
    for net, n in moved.items():
        if n == 0:
            raise Failed(f"no MOS of subckt ota has a terminal on {net} for its ammeter")
    return "\n".join(out) + "\n"


MIM_F_PER_UM2 = 2e-15   # the kit's cap_mim_m3_1, area term (its perimeter term adds about 1%)


def miller_cap(text):
    """Cc a side, from the ota's MIM capacitors with a plate on outp or outn (area term only)."""
    sides = {"outp": 0.0, "outn": 0.0}
    sub = None
    for line in text.splitlines():
        low = line.lower().split()
        if low[:1] == [".subckt"]:
            sub = low[1]
        elif low[:1] == [".ends"]:
            sub = None
        elif sub == "ota" and len(low) > 3 and "cap_mim" in low[3]:
            kv = dict(t.split("=", 1) for t in low[4:] if "=" in t)
            for side in sides:
                if side in low[1:3]:
                    sides[side] += float(kv["w"]) * float(kv["l"]) * MIM_F_PER_UM2
    if not all(sides.values()):
        raise Failed(f"no MIM capacitor of subckt ota on outp and outn: {sides}")
    return 0.5 * (sides["outp"] + sides["outn"])


def probed_stage():
    """spice/vensettle.spice with a 0 V source in each block's supply: vsup_<instance>."""
    out, inside, names = [], False, []
    for line in open(os.path.join(ROOT, "spice/vensettle.spice")):
        tok = line.split()
        low = [t.lower() for t in tok]
        if low[:1] == [".subckt"] and low[1] == "vensettle":
            inside = True
        elif low[:1] == [".ends"]:
            for n in names:
                out.append(f"vsup_{n} vdd vdd_{n} 0\n")
            inside = False
        elif inside and low and low[0].startswith("x"):
            name = low[0]
            tok = [f"vdd_{name}" if t.lower() == "vdd" else t for t in tok]
            names.append(name)
            line = " ".join(tok) + "\n"
        out.append(line)
    if sorted(names) != ["xbias", "xcmfb", "xota", "xsamp"]:
        raise Failed(f"spice/vensettle.spice: blocks {names}, not xsamp xota xcmfb xbias")
    return "".join(out)


# ---- running ngspice ------------------------------------------------------------------------

TROUBLE = re.compile(r"^\s*error|fail|singular|too small|abort|not available|no such|can't|"
                     r"cannot|could not|invalid|unknown", re.I | re.M)


def run(name, deck):
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=WORK, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(path[:-3] + ".log", "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if TROUBLE.search(l)]
    if r.returncode != 0 or bad:
        raise Failed(f"{name}: ngspice exit {r.returncode}; " + " | ".join(bad[:5]))
    return log


def figures(log, names):
    """The last value printed as 'name = number' for each name; a missing one fails."""
    got = {}
    for l in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", l)
        if m:
            got[m.group(1)] = m.group(2)
    out = {}
    for n in names:
        if n not in got:
            raise Failed(f"figure {n} was not printed")
        v = float(got[n])
        if not math.isfinite(v):
            raise Failed(f"figure {n} = {got[n]}")
        out[n] = v
    return out


def load(name, cols):
    path = os.path.join(WORK, name)
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise Failed(f"{name}: {e}")
    if d.shape[0] < 3 or d.shape[1] < cols:
        raise Failed(f"{name}: {d.shape} values")
    return d


def head(lpmode=None):
    """The deck's head: signoff's header, the probed cells and, unless the deck sets it itself
    (the step decks' own .param lines do), the mode."""
    mode = "" if lpmode is None else f".param lpmode = {lpmode}\n"
    return f".include {HEADER}\n.include cells_probed.spice\n{mode}"


# ---- block runs ------------------------------------------------------------------------------

HELD = """* model.py: the stage held in p2 ({mode}); loop gains, operating point, CM responses
{head}.include {root}/spice/vensettle.spice
.include {root}/benches/loop.inc
* DC current into the summing nodes, zero unless altered: it holds the output at +-FS through
* the DC paths across Cf (10 Mohm: 40 nA a side for 0.4 V)
ihsp 0 xdut.sp dc 0
ihsn 0 xdut.sn dc 0
.save i(v.xdut.xota.vam_outp) i(v.xdut.xota.vam_outn) i(v.xdut.xota.vam_s) v(xdut.bp) v(xdut.bn)
.save v(xdut.vicm)
{iref}.control
* after loop.inc: tdm and tcm are in the current plot
let tdre = real(tdm)
let tdim = imag(tdm)
let tcre = real(tcm)
let tcim = imag(tcm)
wrdata loop{tag}.dat tdre tdim tcre tcim
setplot $pdv
let bre = real((v(xdut.sp) - v(xdut.sn))/(v(outp) - v(outn)))
let bim = imag((v(xdut.sp) - v(xdut.sn))/(v(outp) - v(outn)))
wrdata beta{tag}.dat bre bim
alter @i.xdut.iprp[acmag] = 0
alter @i.xdut.iprn[acmag] = 0
op
let m_cm0 = (v(outp) + v(outn))/2
let m_vcmc = v(xdut.vcmc)
let m_vcmref = v(xdut.vcmref)
let m_vicm = v(xdut.vicm)
* each ammeter's current flows from NET_am (the device) to NET
let m_i2p = i(v.xdut.xota.vam_outp)
let m_i2n = i(v.xdut.xota.vam_outn)
let m_itail = i(v.xdut.xota.vam_s)
print m_cm0 m_vcmc m_vcmref m_vicm m_i2p m_i2n m_itail
* 1 uA into each output: the CM loop's DC response
alter @i.xdut.iprp[dc] = 1e-6
alter @i.xdut.iprn[dc] = 1e-6
op
let m_cm1 = (v(outp) + v(outn))/2
print m_cm1
alter @i.xdut.iprp[dc] = 0
alter @i.xdut.iprn[dc] = 0
* held at +FS, then -FS: a CM AC current into both outputs, DM and CM responses
{hold_fs}.endc
.end
"""

# Held at full scale (sign p: +FS, n: -FS) by 40 nA through each DC path across Cf; the DM and CM
# responses to a CM AC current into both outputs.
HOLD_FS = """alter ihsp dc = {i_sp}
alter ihsn dc = {i_sn}
op
let m_vd_{s}fs = v(outp) - v(outn)
print m_vd_{s}fs
alter @i.xdut.iprp[acmag] = 1
alter @i.xdut.iprn[acmag] = 1
ac dec 10 1k 1g
let kre = real((v(outp) - v(outn))/((v(outp) + v(outn))/2))
let kim = imag((v(outp) - v(outn))/((v(outp) + v(outn))/2))
wrdata kcd_{s}{tag}.dat kre kim
alter @i.xdut.iprp[acmag] = 0
alter @i.xdut.iprn[acmag] = 0
"""

NOISE = """* model.py: capacitances and noise ({mode}), benches/noise.inc
{head}.include {root}/spice/vensettle.spice
.include {root}/benches/noise.inc
{iref}.control
* the output noise density of the p2 .noise: ngspice names the plots of noise.inc's second
* .noise noise4 (spectrum) and noise5 (integral); the file's frequency span is checked
setplot noise4
let vnd = onoise_spectrum
wrdata noise{tag}.dat vnd
* Cs: held in p1 with p1e open, a differential input: v(sp,sn) / v(bp,bn) = Cs / (Cs + Cf + Cin)
alter vp1 dc = $&vdd_
alter vp1b dc = 0
alter vp1e dc = 0
alter vp1eb dc = $&vdd_
alter vp2 dc = 0
alter vp2b dc = $&vdd_
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 1 $&finj $&finj
* r = v(sp,sn)/v(bp,bn) = jw Cs / Y11, Y11 = z22/det from noise.inc's impedance matrix (its
* imaginary part gave Cs + Cf + Cin): Cs = Im(r Y11)/w, whatever conductance the node has
* less the share that a residual output voltage (the p1 short is not ideal) drives through Cf:
* jw Cs v(bp) + jw Cf v(out) = Y11 v(sp)
let rs = (v(xdut.sp) - v(xdut.sn))/(v(xdut.bp) - v(xdut.bn))
let ro = (v(outp) - v(outn))/(v(xdut.bp) - v(xdut.bn))
let m_cs_pf = 1e12*(imag(rs*{{$pzb}}.z22/{{$pzb}}.det)/{{$pzb}}.w - {{$pzb}}.cf*real(ro))
print m_cs_pf
.endc
.end
"""

OTADC = """* model.py: the OTA's incremental DC gain over its output swing (benches/ota_fixture.inc)
{head}.include {root}/benches/ota_fixture.inc
.csparam vdd_ = {{vdd}}
{iref}.control
set noaskquit
op
let tmp = v(vicm)
set vop = $&tmp
alter vicmin dc = $vop
foreach vt {points}
  alter vodt dc = $vt
  op
  let tmp = v(outp) - v(outn)
  set vdv = $&tmp
  ac lin 1 10 10
  let tmp = abs(v(outp) - v(outn))
  set gv = $&tmp
  echo adc $vdv $gv
end
.endc
.end
"""

SAMPLER = """* model.py: the sampler alone with an ideal amplifier ({mode}): its charge transfer
{head}{params}* the stage's phases (benches/step.inc's timing): p1 from the start (the operating point is
* taken sampling, with the summing nodes on vicm) to t0 + tp1, p1e 1 ns before it, p2 after
* 2.5 ns; edges 0.2 ns; then every tper
.param tno = 2.5n ted = 0.2n t0 = 10n
vvdd vdd 0 dc {{vdd}}
vp1 p1 0 pulse({{vdd}} 0 {{t0+tp1-ted/2}} {{ted}} {{ted}} {{tper-tp1-ted}} {{tper}})
vp1b p1b 0 pulse(0 {{vdd}} {{t0+tp1-ted/2}} {{ted}} {{ted}} {{tper-tp1-ted}} {{tper}})
vp1e p1e 0 pulse({{vdd}} 0 {{t0+tp1-1n-ted/2}} {{ted}} {{ted}} {{tper-tp1+1n-ted}} {{tper}})
vp1eb p1eb 0 pulse(0 {{vdd}} {{t0+tp1-1n-ted/2}} {{ted}} {{ted}} {{tper-tp1+1n-ted}} {{tper}})
vp2 p2 0 pulse(0 {{vdd}} {{t0+tp1+tno-ted/2}} {{ted}} {{ted}} {{tp2-ted}} {{tper}})
vp2b p2b 0 pulse({{vdd}} 0 {{t0+tp1+tno-ted/2}} {{ted}} {{ted}} {{tp2-ted}} {{tper}})
* the input: one level a cycle, changed 5 ns after p2 rises, as in the step bench
binp inp 0 v = 0.9 + 0.5*v(lev)
binn inn 0 v = 0.9 - 0.5*v(lev)
vlev lev 0 pwl({levels})
vvicm vicm 0 dc {vicm}
xs inp inn sp sn bp bn outp outn vicm p1 p1b p1e p1eb p2 p2b vdd 0 sampler
* the ideal amplifier (sp drives the OTA's inn, sn its inp): 5 mS a side into 200 Mohm to 0.9 V
* and the SAR's 1 pF, a DC gain of 1e6 and a crossover near 0.8 GHz x beta, far above the
* OTA's: the charge has moved long before the sampling instant
vcmo cmo 0 dc 0.9
gop 0 outp sn sp 5m
gon 0 outn sp sn 5m
rop outp cmo 200Meg
ron outn cmo 200Meg
clp outp 0 1p
cln outn 0 1p
bvod vod 0 v = v(outp) - v(outn)
.options reltol=1e-5
.control
tran 0.1n {tend} 0 0.5n
{meas}
.endc
.end
"""

SLEW = """* model.py: the stage held in p2 ({mode}), a full-scale charge step into the summing nodes
{head}.include {root}/spice/vensettle.spice
.include {root}/benches/held_p2.inc
* charge -Cs x 0.2 V into sp and +Cs x 0.2 V into sn in 0.5 ns, as p2 finds it after sampling
* +FS (output to +0.8 V), back (to 0), then the same for -FS (to -0.8 V). From 5 ns on, each DC
* path of dcpath.inc is cancelled by a source that returns its current to the node it leaves:
* the paths set the operating point, and the steps then run with the summing nodes, the bottom
* plates and vcmc keeping their charge, as in p2 (with the paths left on, the DC path across Cs
* drained the OTA's input error at full scale: 5 uV/us at the output in low power, tt)
.param iq = {iq}
vgate gate 0 pwl(0 0 5n 0 5.5n 1)
bnfp 0 xdut.sp i = v(gate)*((v(xdut.sp)-v(dfp))/rdcf + (v(xdut.sp)-v(dsp))/rdcs + (v(xdut.sp)-v(xdut.vicm))/rdci)
bnfn 0 xdut.sn i = v(gate)*((v(xdut.sn)-v(dfn))/rdcf + (v(xdut.sn)-v(dsn))/rdcs + (v(xdut.sn)-v(xdut.vicm))/rdci)
bnbp 0 xdut.bp i = v(gate)*(v(xdut.bp)-v(vcm))/rdcs
bnbn 0 xdut.bn i = v(gate)*(v(xdut.bn)-v(vcm))/rdcs
bncm 0 xdut.vcmc i = v(gate)*(v(xdut.vcmc)-v(dcm))/rdcc
iqp1 0 xdut.sp pulse(0 {{-iq}} 5n 0.1n 0.1n 0.4n 1)
iqn1 0 xdut.sn pulse(0 {{iq}} 5n 0.1n 0.1n 0.4n 1)
iqp2 0 xdut.sp pulse(0 {{iq}} {t2} 0.1n 0.1n 0.4n 1)
iqn2 0 xdut.sn pulse(0 {{-iq}} {t2} 0.1n 0.1n 0.4n 1)
iqp3 0 xdut.sp pulse(0 {{iq}} {t3} 0.1n 0.1n 0.4n 1)
iqn3 0 xdut.sn pulse(0 {{-iq}} {t3} 0.1n 0.1n 0.4n 1)
.save v(outp) v(outn)
.options reltol=1e-4
{iref}.control
tran {tstep} {tend} 0 {tstep}
wrdata slew{tag}.dat v(outp) v(outn)
.endc
.end
"""

STEP = """* model.py: the transistor step ({mode}), benches/step.inc, a supply ammeter in each block
{head}{params}.include stage_probed.spice
.include {inc}
.save i(v.xdut.vsup_xsamp) i(v.xdut.vsup_xota) i(v.xdut.vsup_xcmfb) i(v.xdut.vsup_xbias)
{iref}.control
print vsp vsn vfp vfn vinp_s vinn_s cmp cmn
meas tran m_isamp avg i(v.xdut.vsup_xsamp) from=$&tpw0 to=$&tpw1
meas tran m_iota avg i(v.xdut.vsup_xota) from=$&tpw0 to=$&tpw1
meas tran m_icmfb avg i(v.xdut.vsup_xcmfb) from=$&tpw0 to=$&tpw1
meas tran m_ibias avg i(v.xdut.vsup_xbias) from=$&tpw0 to=$&tpw1
let m_tsp = t0 + nst*tper + tsoff
let m_tfp = tfp
let m_tfn = tfn
print m_isamp m_iota m_icmfb m_ibias m_tsp m_tfp m_tfn
wrdata step{tag}.dat v(vod) v(voc)
.endc
"""


def deck_params(path):
    """The .param lines of a step deck (its timing), read from the deck itself."""
    lines = [l for l in open(os.path.join(ROOT, path)) if l.lower().startswith(".param")]
    if not lines:
        raise Failed(f"{path}: no .param lines")
    return "".join(lines)


def spice_number(text):
    """A SPICE number with its scale suffix (110n, 0.9u)."""
    m = re.match(r"^([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not m:
        raise Failed(f"not a number: {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


FTOL = 1e-6   # the least-squares fits' convergence: the relative fall of the cost in a step


def levmar(residuals, x0, what, iters=40):
    """Levenberg-Marquardt least squares of residuals(x) from x0 (numpy only; a forward-difference
    Jacobian, steps relative to each parameter). Converged where a step moves no parameter by
    1e-7 of itself or lowers the sum of squares by less than FTOL of it (a long narrow valley, as
    the CM fit's kappa and pc1 make, is walked in small alternating steps that change the cost in
    its seventh digit: the held-p2 step at tt, 2026-12-26). Returns (x, sum of squares); fails
    when the residuals are not finite or the fit does not converge."""
    x = np.array(x0, dtype=float)
    r = residuals(x)
    if not np.all(np.isfinite(r)):
        raise Failed(f"{what}: residuals not finite at the start")
    cost, lam = float(r @ r), 1e-3
    for _ in range(iters):
        jac = np.empty((len(r), len(x)))
        for j in range(len(x)):
            h = 1e-6 * abs(x[j]) or 1e-12
            xh = x.copy()
            xh[j] += h
            jac[:, j] = (residuals(xh) - r) / h
        a, g = jac.T @ jac, jac.T @ r
        for _ in range(15):
            dx = -np.linalg.solve(a + lam * np.diag(np.diag(a)), g)
            rn = residuals(x + dx)
            if np.all(np.isfinite(rn)) and rn @ rn < cost:
                break
            lam *= 10
        else:
            return x, cost          # no step lowers the cost: a minimum
        drop = (cost - float(rn @ rn)) / cost
        x, r, cost, lam = x + dx, rn, float(rn @ rn), lam / 10
        if np.max(np.abs(dx) / np.maximum(np.abs(x), 1e-30)) < 1e-7 or drop < FTOL:
            return x, cost
    raise Failed(f"{what}: no convergence in {iters} steps")


def crossing(f, mag, ph):
    """Frequency where |T| falls through 1 (log interpolation) and the phase there, wrapped
    into (-360, 0]."""
    i = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(i) == 0:
        raise Failed("the loop gain never falls through 1")
    i = i[0]
    x = (math.log(mag[i])) / (math.log(mag[i]) - math.log(mag[i + 1]))
    fc = math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i])))
    p = ph[i] + x * (ph[i + 1] - ph[i])
    while p > 0:
        p -= 360
    while p <= -360:
        p += 360
    return fc, 180 + p


THRESHOLDS = (0.1, 0.05, 0.02)   # % of FS: the settling times' levels (0.1 -> "0p1" in names)


def fit_held_step(m, t, dm, cm, name):
    """The model's CM terms, fitted to the held-p2 +FS charge step: t (s from the step), its DM
    and CM errors against the window's end (V).
    pc1 and kappa_cm: least squares of the model's CM error against the step's at 40 instants from
    0.05 to 1 times the sampling instant, each relative to the step's CM error there (plus 0.1% of
    the dip): the CM equation is solved along the model's DM trajectory (vm.cm_along), which the
    CM terms move only through k_cd, so the model is run again and the fit repeated once."""
    tsmp = m.t_sample
    grid = np.linspace(0.05, 1.0, 40) * tsmp
    cmg = np.interp(grid, t, cm)
    scale = np.abs(cmg) + 1e-3 * abs(cm.min())
    target = vm.sampler_output(m, np.array([VIN_FS]))
    for k in range(2):
        ts, sts = vm.step(m, np.array([VIN_FS]), keep="states", cm_start=cm[0])
        states = sts[:, :, 0].T
        dw, dq, dvd, dvc = vm.derivatives(m, target, states)[:4]
        d = dvc + m.kappa_cm * dvd ** 2 + vm.cm_rate(m) * states[3]
        if k == 0:
            # the start: the dip's charge over the squared rate's integral
            m.kappa_cm = abs(cm.min()) / np.sum(0.5 * (dvd[1:] ** 2 + dvd[:-1] ** 2) * np.diff(ts))

        def cm_misfit(x):
            m.kappa_cm, m.pc1 = x
            return (np.interp(grid, ts, vm.cm_along(m, ts, d, dvd, cm[0])) - cmg) / scale
        (m.kappa_cm, m.pc1), _ = levmar(cm_misfit, [m.kappa_cm, m.pc1], f"{name}: CM fit")
    if not (m.pc1 > 0 and math.isfinite(m.kappa_cm)):
        raise Failed(f"{name}: CM fit pc1 {m.pc1}, kappa {m.kappa_cm}")


LSA_FROM = 1.0    # % of FS: the aftermath is fitted from the time the held step's error stays below
LSA_SPAN = 1.3    # to 1.3 sampling instants
LSA_FLOOR = 1e-6  # of FS: the relative weights' floor
LSA_RANGE = (0.5, 200.0)   # the modes' rates, in units of 1 / t_sample (bounds of the fit)


def filtered(t, u, lam):
    """y(t) = integral from 0 to t of exp(-lam (t - t')) u(t') dt' on the grid t (lam real or
    complex, Re lam > 0): trapezoids on exp(lam t') u(t'), in stretches short enough that the
    exponential stays finite."""
    y = np.zeros(len(t), dtype=complex)
    start, y0 = 0, 0j
    while start < len(t) - 1:
        stop = int(np.searchsorted(t, t[start] + 300 / lam.real if lam.real > 0 else t[-1]))
        stop = min(max(stop, start + 2), len(t))
        tt = t[start:stop] - t[start]
        g = np.exp(lam * tt) * u[start:stop]
        acc = np.concatenate([[0], np.cumsum(0.5 * (g[1:] + g[:-1]) * np.diff(tt))])
        y[start:stop] = np.exp(-lam * tt) * (y0 + acc)
        start, y0 = stop - 1, y[stop - 1]
    return y


def fit_aftermath(m, held, name):
    """The slewing's aftermath (vm.aftermath): its rates lsa_rates = [r_a, sigma, omega] and weights
    lsa_c, fitted to the DM errors of the held-p2 +FS and -FS charge steps (held[pol] = (t, dm)),
    from the time each stays below LSA_FROM % of FS to LSA_SPAN sampling instants, each point
    relative (weight 1 / (the error's envelope + LSA_FLOOR FS)), so that every decade of the tail
    counts alike. The aftermath acts past the DM loop: the model's trajectory (and its drive u) is
    run once with the weights at zero; the modes are then the drive filtered at each set of
    rates (filtered), the weights linear least squares at each set, and the rates Levenberg-
    Marquardt (levmar) within LSA_RANGE, from twelve starts (the real mode's time constant 0.045,
    0.14 or 0.36 sampling instants, the pair's decay 0.09 or 0.27 and period 0.36 or 0.73 of it),
    the lowest misfit kept. Returns the rms relative misfit."""
    tsmp = m.t_sample
    m.lsa_c = np.zeros(6)
    vin = np.array([VIN_FS, -VIN_FS])
    ts, sts = vm.step(m, vin, t_end=LSA_SPAN * tsmp, keep="states")
    nt = len(ts)
    flat = sts.transpose(1, 0, 2).reshape(7, -1)
    target = np.tile(vm.sampler_output(m, vin), nt)
    u = vm.aftermath_drive(m, vm.derivatives(m, target, flat)[2]).reshape(nt, 2)
    lin = vm.measured_output(m, sts.transpose(1, 0, 2)) - vm.settled_output(m, vin)
    x = sts[:, 2, :] / 0.8
    sel, want, wt = [], [], []
    for i, pol in enumerate(("pos", "neg")):
        t, dm = held[pol]
        above = np.where(np.abs(dm) / vm.FS * 100 >= LSA_FROM)[0]
        if len(above) == 0 or t[above[-1]] >= 0.8 * tsmp:
            raise Failed(f"{name}: the held {pol} step's error leaves {LSA_FROM}% of FS at no usable time")
        h = np.interp(ts, t, dm)
        sel.append(ts >= t[above[-1]])
        want.append(h - lin[:, i])
        wt.append(1 / (np.maximum.accumulate(np.abs(h)[::-1])[::-1] + LSA_FLOOR * vm.FS))
    lo, hi = LSA_RANGE[0] / tsmp, LSA_RANGE[1] / tsmp

    def rates(p):
        return lo * (hi / lo) ** (1 / (1 + np.exp(-np.clip(np.asarray(p, dtype=float), -50, 50))))

    def columns(r):
        cols = []
        for i in range(2):
            ya = filtered(ts, u[:, i], r[0]).real
            z = filtered(ts, u[:, i], complex(r[1], -r[2]))
            cols.append([x[:, i] * y for y in (ya, z.real, z.imag)]
                        + [x[:, i] ** 2 * y for y in (ya, z.real, z.imag)])
        return cols

    def solve(p):
        cols = columns(rates(p))
        a = np.vstack([np.concatenate([cols[i][j][sel[i]] * wt[i][sel[i]] for i in range(2)])
                       for j in range(6)]).T
        b = np.concatenate([want[i][sel[i]] * wt[i][sel[i]] for i in range(2)])
        c = np.linalg.lstsq(a, b, rcond=None)[0]
        return c, a @ c - b

    def start(tau):
        return -np.log(np.log(hi / lo) / np.log(1 / np.array(tau) / lo) - 1)
    best = None
    for ta in (0.045, 0.14, 0.36):
        for td in (0.09, 0.27):
            for per in (0.36, 0.73):
                try:
                    p, cost = levmar(lambda p: solve(p)[1],
                                     start([ta * tsmp, td * tsmp, per * tsmp / (2 * math.pi)]),
                                     f"{name}: aftermath fit", iters=60)
                except (Failed, np.linalg.LinAlgError):
                    continue
                if best is None or cost < best[1]:
                    best = (p, cost)
    if best is None:
        raise Failed(f"{name}: aftermath fit: no start converged")
    m.lsa_rates = rates(best[0])
    m.lsa_c, r = solve(best[0])
    if not (np.all(np.isfinite(m.lsa_c)) and np.all(np.isfinite(m.lsa_rates))):
        raise Failed(f"{name}: aftermath fit: rates {m.lsa_rates}, weights {m.lsa_c}")
    return float(np.sqrt(np.mean(r ** 2)))


def tran_errors(datfile, st, tper, tsmp):
    """The transistor step's signed settling error, % of FS, against time from p2's 50% point,
    each polarity: {"pos": (t, e), "neg": (t, e)}, from its wrdata file (full precision; the
    measures print seven digits). v_final is the same file's value at the long cycles' instants."""
    d = load(datfile, 4)
    t, vod = d[:, 0], d[:, 1]
    out = {}
    for pol, t2, tf, sign in (("pos", st["m_tsp"] - tsmp, st["m_tfp"], 1),
                              ("neg", st["m_tsp"] + tper - tsmp, st["m_tfn"], -1)):
        vf = float(np.interp(tf, t, vod))
        if not sign * vf > 0.6:
            raise Failed(f"{datfile}: v_final {vf:.4f} V for the {pol} step")
        w = (t > t2) & (t < t2 + tsmp)
        tt = np.concatenate([[t2], t[w], [t2 + tsmp]])
        out[pol] = (tt - t2, (np.interp(tt, t, vod) - vf) / vm.FS * 100)
        if w.sum() < 50:
            raise Failed(f"{datfile}: {w.sum()} points in the {pol} step's p2")
    return out


def settle_times(t, e):
    """For each level of THRESHOLDS (% of FS): the time after which |e| stays below it up to the
    window's end (the sampling instant): the last point at or above the level and the next one,
    interpolated on log |e|; the window's end where the error is above the level there, 0 where it
    is never above it."""
    a = np.abs(e)
    out = []
    for lev in THRESHOLDS:
        i = np.where(a >= lev)[0]
        if len(i) == 0:
            out.append(0.0)
        elif i[-1] == len(a) - 1:
            out.append(t[-1])
        else:
            i = i[-1]
            la, lb = math.log(a[i]), math.log(max(a[i + 1], 1e-300))
            out.append(t[i] + (t[i + 1] - t[i]) * (la - math.log(lev)) / (la - lb))
    return np.array(out)


def ratio_figure(e_m, e_t, floor):
    """The row model_ratio's figure for one polarity: where the transistors' error is more than ten
    times the floor, the model's error over the transistors' (signed); below that, 1 + |e_m| /
    (4 floor), which is within [0.8, 1.25] exactly when the model's error is below the floor."""
    if abs(e_t) > 10 * floor:
        return e_m / e_t
    return 1 + abs(e_m) / (4 * floor) if floor > 0 else math.inf


def ratio_badness(f):
    """How far a ratio figure lies from [0.8, 1.25]: max(0.8 / f, f / 1.25) (1 or less inside)."""
    return max(0.8 / f, f / 1.25) if f > 0 else math.inf


def fit_mode(name, lpmode, step_deck, vdd, temp_k):
    tag = f"_{name}"
    # held p2
    hold = "".join(HOLD_FS.format(s=sg, tag=tag, i_sp=f"{-k * 4e-8:g}", i_sn=f"{k * 4e-8:g}")
                   for sg, k in (("p", 1), ("n", -1)))
    log = run("held" + tag, HELD.format(mode=name, tag=tag, head=head(lpmode), root=ROOT,
                                        iref=iref_line(), hold_fs=hold))
    held = figures(log, ["m_cm0", "m_vcmc", "m_vcmref", "m_vicm", "m_i2p", "m_i2n", "m_itail", "m_cm1",
                         "m_vd_pfs", "m_vd_nfs", "pm_dm_deg", "fc_dm_mhz", "pm_cm_deg",
                         "fc_cm_mhz"])
    d = load(f"loop{tag}.dat", 8)
    f = d[:, 0]
    tdm = d[:, 1] + 1j * d[:, 3]
    tcm = d[:, 5] + 1j * d[:, 7]
    fc, pm = crossing(f, abs(tdm), np.degrees(np.unwrap(np.angle(tdm))))
    fcc, pmc = crossing(f, abs(tcm), np.degrees(np.unwrap(np.angle(tcm))))
    t0 = abs(tdm[0])
    tc0 = abs(tcm[0])
    if not (t0 > 10 and tc0 > 1.5 and 0 < pm < 90):
        raise Failed(f"{name}: loop gains out of the fit's range: T0 {t0}, Tc0 {tc0}, PM {pm}")
    wc = 2 * math.pi * fc
    # T0 / (1 + s/p1) x (1 - s/zr)/(1 + s/p2). Start: zr = p2 = z, an all-pass that keeps |T|
    # (the measured loop falls at 20 dB a decade through its crossover, its excess phase growing
    # in proportion to f), so |T(wc)| = 1 gives p1, and the phase margin z. Then p1, zr and p2 by
    # least squares on log T (gain and phase alike) from 0.2 to 5 times the crossover: the
    # all-pass met at one frequency rang in the closed loop where the transistors' small-signal
    # step does not (design failures notes, the model).
    p1 = wc / math.sqrt(t0 ** 2 - 1)
    lag = 180 - pm - math.degrees(math.atan(wc / p1))
    if not 0 < lag < 180:
        raise Failed(f"{name}: no excess phase to fit: PM {pm} deg")
    z = wc / math.tan(math.radians(lag / 2))
    band = (f > 0.2 * fc) & (f < 5 * fc)
    if band.sum() < 10:
        raise Failed(f"{name}: {band.sum()} loop-gain points from 0.2 to 5 times the crossover")
    sb, tb = 2j * math.pi * f[band], tdm[band]

    def loop_misfit(x):
        r = np.log(t0 / (1 + sb / x[0]) * (1 - sb / x[1]) / (1 + sb / x[2]) / tb)
        return np.concatenate([r.real, r.imag])
    (p1, zr, p2), _ = levmar(loop_misfit, [p1, z, z], f"{name}: loop fit")
    if not (p1 > 0 and zr > 0 and p2 > 0):
        raise Failed(f"{name}: loop fit p1 {p1}, zr {zr}, p2 {p2} not physical")
    b = load(f"beta{tag}.dat", 4)
    beta = float(np.interp(6.0, np.log10(b[:, 0]), np.hypot(b[:, 1], b[:, 3])))
    ks = []
    t1m = complex(np.interp(6.0, np.log10(f), tdm.real), np.interp(6.0, np.log10(f), tdm.imag))
    for s in ("p", "n"):
        k = load(f"kcd_{s}{tag}.dat", 4)
        # DM per CM with both loops closed, at 1 MHz, times 1 + T_dm there: the conversion that
        # the DM loop then corrects (the model closes that loop itself)
        k1m = complex(np.interp(6.0, np.log10(k[:, 0]), k[:, 1]),
                      np.interp(6.0, np.log10(k[:, 0]), k[:, 3]))
        ks.append((k1m * (1 + t1m)).real)
    k_cd = 0.5 * (ks[0] * 0.8 / held["m_vd_pfs"] + ks[1] * 0.8 / held["m_vd_nfs"])  # at +0.8 V
    # noise and capacitances
    log = run("noise" + tag, NOISE.format(mode=name, tag=tag, head=head(lpmode), root=ROOT,
                                          iref=iref_line()))
    nz = figures(log, ["ctot_pf", "cf_pf", "vn_sampled_uv", "vn_amp_uv", "op_out_cm_v",
                       "m_cs_pf", "op_p1_out_cm_v"])
    nd = load(f"noise{tag}.dat", 2)
    if not (nd[0, 0] <= 1.01 and nd[-1, 0] >= 0.99e11):
        raise Failed(f"{name}: noise.dat spans {nd[0, 0]} to {nd[-1, 0]} Hz, not the p2 .noise")
    ctot = nz["ctot_pf"] * 1e-12
    cf = nz["cf_pf"] * 1e-12
    cs = nz["m_cs_pf"] * 1e-12
    cin = ctot - cs - cf
    if not (0 < cf < ctot and 0 < cs < ctot and cin > 0):
        raise Failed(f"{name}: capacitances Cs {cs}, Cf {cf}, Cin {cin} not physical")
    # OTA DC transfer
    pts = " ".join(f"{v:.2f}" for v in np.linspace(-1.0, 1.0, 11))
    log = run("otadc" + tag, OTADC.format(head=head(lpmode), root=ROOT, points=pts,
                                          iref=iref_line()))
    rows = [l.split()[1:3] for l in log.splitlines() if l.startswith("adc ")]
    if len(rows) != 11:
        raise Failed(f"{name}: otadc printed {len(rows)} of 11 points")
    a = np.array(rows, dtype=float)
    a = a[np.argsort(a[:, 0])]
    if not np.all(a[:, 1] > 1) or np.any(np.diff(a[:, 0]) <= 0):
        raise Failed(f"{name}: otadc gains or outputs not usable: {a.tolist()}")
    # slewing: a full-scale charge step, each side's largest rates. The windows hold each step
    # until the output CM has recovered well past the sampling instant (in low power the CM loop's
    # time constant reaches 190 ns: 2 us), so that the window's end is the step's settled value
    tw = 250e-9 if lpmode == 0 else 2e-6
    tstep = 0.05e-9 if lpmode == 0 else 0.4e-9
    iq = cs * 0.2 / 0.5e-9
    run("slew" + tag, SLEW.format(mode=name, tag=tag, head=head(lpmode), root=ROOT, iq=f"{iq:.6g}",
                                  t2=f"{5e-9 + tw:.6g}", t3=f"{5e-9 + 2 * tw:.6g}",
                                  tstep=f"{tstep:.3g}", tend=f"{5e-9 + 3 * tw:.6g}",
                                  iref=iref_line()))
    sd = load(f"slew{tag}.dat", 4)
    t, vp, vn = sd[:, 0], sd[:, 1], sd[:, 3]
    w1 = (t > 5e-9) & (t < 5e-9 + tw)
    w3 = t > 5e-9 + 2 * tw
    vd1 = (vp - vn)[w1][-1]
    vd3 = (vp - vn)[w3][-1]
    if not (vd1 > 0.6 and vd3 < -0.6):
        raise Failed(f"{name}: the charge steps reached {vd1:.3f} and {vd3:.3f} V, not +-0.8 V")
    # a side's slew rate: its largest rate while it is 10% to 70% of its way (the charge step's
    # first nanosecond kicks the outputs through Cf the wrong way, and the tail is linear)
    def rate(v, w, sign):
        v0, v1 = v[w][0], v[w][-1]
        prog = (v[w] - v0) / (v1 - v0)
        sel = (prog > 0.1) & (prog < 0.7)
        if sel.sum() < 5 or sign * (v1 - v0) < 0.3:
            raise Failed(f"{name}: the charge step moved a side by {v1 - v0:.3f} V")
        return (sign * np.gradient(v, t))[w][sel].max()
    sr = dict(sr_rise_p=rate(vp, w1, 1), sr_fall_n=rate(vn, w1, -1),
              sr_fall_p=rate(vp, w3, -1), sr_rise_n=rate(vn, w3, 1))
    # the +FS step's errors against its window's end: the output CM's (its dip) and the DM's
    cm = 0.5 * (vp + vn)
    held_t = t[w1] - 5e-9
    held_cm = cm[w1] - cm[w1][-1]
    held_dm = (vp - vn)[w1] - vd1
    cm_dip = held_cm.min()
    # the CM's recovery after the dip: one closed-loop pole, fitted where the CM error is
    # between 60% and 3% of the dip (the start of the fit of pc1 below)
    i0 = int(np.argmin(held_cm))
    tt, ce = held_t[i0:], held_cm[i0:]
    sel = (ce > 0.6 * cm_dip) & (ce < 0.03 * cm_dip)
    if sel.sum() < 10:
        raise Failed(f"{name}: the CM recovery has {sel.sum()} points to fit")
    tau_cm = -1 / np.polyfit(tt[sel], np.log(-ce[sel]), 1)[0]
    if not tau_cm > 0:
        raise Failed(f"{name}: CM recovery time constant {tau_cm}")
    pc1 = 1 / (tau_cm * (1 + tc0))
    # the sampler's charge transfer with an ideal amplifier: one input level a cycle, the output
    # at the sampling instant
    params = deck_params(step_deck)
    tper, tp1 = (spice_number(re.search(rf"\b{k}\s*=\s*(\S+)", params).group(1))
                 for k in ("tper", "tp1"))
    tsmp = spice_number(re.search(r"\btsmp\s*=\s*(\S+)", params).group(1))
    levels = np.linspace(-0.45, 0.45, 10)      # differential input, V
    pwl = ["0", f"{levels[0]:.4f}"]
    meas = []
    for k, lv in enumerate(levels):
        if k:
            tch = 10e-9 + (k - 1) * tper + tp1 + 2.5e-9 + 5e-9
            pwl += [f"{tch:.6g}", f"{levels[k - 1]:.4f}", f"{tch + 1e-9:.6g}", f"{lv:.4f}"]
        ts = 10e-9 + k * tper + tp1 + 2.5e-9 + tsmp
        meas.append(f"meas tran m_sv{k} find v(vod) at={ts:.6g}")
    meas.append("print " + " ".join(f"m_sv{k}" for k in range(len(levels))))
    log = run("sampler" + tag, SAMPLER.format(
        mode=name, head=head(), params="".join(l for l in params.splitlines(True)
                                                  if "lpmode" not in l),
        levels=" ".join(pwl), vicm=f"{held['m_vicm']:.6g}", tend=f"{10e-9 + len(levels) * tper:.6g}",
        meas="\n".join(meas)))
    sv = figures(log, [f"m_sv{k}" for k in range(len(levels))])
    f_s = np.array([sv[f"m_sv{k}"] for k in range(len(levels))]) * (1 + 1 / (1e6 * beta))
    # the model
    m = vm.Mode(name=name, t_sample=tsmp, cs=cs, cf=cf, cin=cin, beta=beta, t0=t0, p1=p1, zr=zr,
                p2=p2, a_vd=a[:, 0], a_inc=a[:, 1], tc0=tc0, pc1=pc1, k_cd=k_cd, kappa_cm=0.0,
                lsa_rates=np.full(3, 1 / tsmp), lsa_c=np.zeros(6),
                s_vin=levels, s_out=f_s,
                cm0=nz["op_p1_out_cm_v"] - held["m_cm0"], cm_dep=held["m_vcmc"] - held["m_vcmref"],
                r_cm=(held["m_cm1"] - held["m_cm0"]) / 1e-6,
                i2=0.5 * (held["m_i2p"] + held["m_i2n"]),
                vn_sampled=nz["vn_sampled_uv"] * 1e-6, vn_amp=nz["vn_amp_uv"] * 1e-6,
                temp_k=temp_k, **sr)
    fit_held_step(m, held_t, held_dm, held_cm, name)
    lsa_rms = fit_aftermath(m, {"pos": (held_t, held_dm),
                                "neg": (t[w3] - (5e-9 + 2 * tw), (vp - vn)[w3] - vd3)}, name)
    m.extra = dict(cm_dip_mv=cm_dip * 1e3, itail_ua=held["m_itail"] * 1e6, fc_dm_mhz=fc / 1e6,
                   pm_dm_deg=pm, fc_cm_mhz=fcc / 1e6, pm_cm_deg=pmc, tau_cm_recovery_ns=tau_cm * 1e9,
                   lsa_misfit=lsa_rms)
    _, sm = vm.step(m, np.array([VIN_FS]), keep="states", cm_start=held_cm[0])
    m.extra["cm_dip_model_mv"] = sm[:, 3, 0].min() * 1e3
    # the transistor step, and the same deck with reltol halved (the bench's numerical floor)
    figs = ["vsp", "vsn", "vfp", "vfn", "vinp_s", "vinn_s", "cmp", "cmn", "m_isamp", "m_iota",
            "m_icmfb", "m_ibias", "m_tsp", "m_tfp", "m_tfn", "power_mw", "settle_err_pct", "gain_err_pct",
            "cm_err_mv"]
    log = run("step" + tag, STEP.format(mode=name, tag=tag, head=head(), params=params,
                                        inc=f"{ROOT}/benches/step.inc", iref=iref_line()))
    st = figures(log, figs)
    with open(os.path.join(ROOT, "benches/step.inc")) as fi:
        inc = fi.read()
    if len(re.findall(r"^\.options reltol=1e-4$", inc, re.M)) != 1:
        raise Failed("benches/step.inc: no single line '.options reltol=1e-4' to halve")
    with open(os.path.join(WORK, "step_half.inc"), "w") as fo:
        fo.write(re.sub(r"^\.options reltol=1e-4$", ".options reltol=5e-5", inc, flags=re.M))
    log = run("step_half" + tag, STEP.format(mode=name + ", reltol halved", tag="_half" + tag,
                                             head=head(), params=params, inc="step_half.inc",
                                             iref=iref_line()))
    st_half = figures(log, ["m_tsp", "m_tfp", "m_tfn"])
    st["tran"] = tran_errors(f"step{tag}.dat", st, tper, tsmp)
    st["tran_half"] = tran_errors(f"step_half{tag}.dat", st_half, tper, tsmp)
    return m, st, nd, (f, tdm, tcm)


def main():
    for v in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(v):
            raise Failed(f"${v} is not set (signoff sets it)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    with open(NETLIST) as f:
        text = f.read()
    cells = probed_cells(text)
    cc = miller_cap(text)
    with open(os.path.join(WORK, "cells_probed.spice"), "w") as f:
        f.write(cells)
    with open(os.path.join(WORK, "stage_probed.spice"), "w") as f:
        f.write(probed_stage())
    out, params, worst = [], {"corner": os.environ.get("SIGNOFF_CORNER", "")}, 0.0
    # the two modes' simulations side by side, one ngspice (one thread) each; their files carry
    # the mode's name
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        fits = [pool.submit(fit_mode, name, lpmode, deck, vdd, temp_k)
                for name, lpmode, deck in MODES]
        fits = [f.result() for f in fits]
    for (name, lpmode, deck), (m, st, nd, loops) in zip(MODES, fits):
        pre = "" if name == "fast" else "lp_"
        # agreement: signed errors at the sampling instant, both polarities
        e_t = np.array([st["vsp"] - st["vfp"], st["vsn"] - st["vfn"]])
        e_m = vm.settling_error(m, np.array([VIN_FS, -VIN_FS]))
        agree = 100 * np.abs(e_m - e_t) / vm.FS
        worst = max(worst, agree.max())
        out += [(f"{name}_agree_pct_fs", agree.max()),
                (f"{pre}tran_err_pos_pct_fs", 100 * e_t[0] / vm.FS),
                (f"{pre}tran_err_neg_pct_fs", 100 * e_t[1] / vm.FS),
                (f"{pre}model_err_pos_pct_fs", 100 * e_m[0] / vm.FS),
                (f"{pre}model_err_neg_pct_fs", 100 * e_m[1] / vm.FS)]
        out += settling_rows(m, st, pre)
        # static and CM terms beside the transistors'
        g_t = (st["vfp"] - st["vfn"]) / (st["vinp_s"] - st["vinn_s"])
        out += [(f"{pre}model_gain_err_pct", vm.gain_error_pct(m)),
                (f"{pre}tran_gain_err_pct", 100 * abs(g_t / 2 - 1)),
                (f"{pre}model_hd3_dbc", vm.third_order_dbc(m)),
                (f"{pre}model_cm_err_mv", 1000 * abs(vm.cm_error(m))),
                (f"{pre}model_cm_err_signed_mv", 1000 * vm.cm_error(m)),
                (f"{pre}tran_cm_err_mv", st["cm_err_mv"]),
                (f"{pre}cm_mv_per_pct_mismatch", 1000 * vm.cm_per_mirror_mismatch(m)),
                (f"{pre}mirror_mismatch_equiv_pct", vm.mirror_mismatch_equivalent_pct(m)),
                (f"{pre}model_vn_uv", 1e6 * vm.sample_noise_rms(m)),
                (f"{pre}model_vn_sampled_kt_c_uv", 1e6 * vm.sampled_noise(m))]
        # parameters
        c1, c0 = vm.sampler_fit(m)[2:]
        p = dict(t_sample_ns=m.t_sample * 1e9, cs_pf=m.cs * 1e12, cf_pf=m.cf * 1e12,
                 cin_pf=m.cin * 1e12, gain_ideal=vm.ideal_gain(m),
                 sampler_gain=c1, sampler_offset_mv=c0 * 1e3,
                 beta=m.beta,
                 loop_t0_db=20 * math.log10(m.t0), p1_khz=m.p1 / 2e3 / math.pi,
                 zr_mhz=m.zr / 2e6 / math.pi, p2_mhz=m.p2 / 2e6 / math.pi,
                 gbw_mhz=vm.gbw(m) / 2e6 / math.pi,
                 a0_db=20 * math.log10(float(np.interp(0.0, m.a_vd, m.a_inc))),
                 a_fs_db=20 * math.log10(float(min(np.interp([-0.8, 0.8], m.a_vd, m.a_inc)))),
                 sr_rise_p_v_us=m.sr_rise_p / 1e6, sr_fall_p_v_us=m.sr_fall_p / 1e6,
                 sr_rise_n_v_us=m.sr_rise_n / 1e6, sr_fall_n_v_us=m.sr_fall_n / 1e6,
                 itail_ua=m.extra["itail_ua"], i2_ua=m.i2 * 1e6, cc_area_pf=cc * 1e12,
                 sr_tail_limit_v_us=m.extra["itail_ua"] * 1e-6 / (2 * cc) / 1e6,
                 cm_loop_t0_db=20 * math.log10(m.tc0), pc1_mhz=m.pc1 / 2e6 / math.pi,
                 tau_cm_ns=1e9 / vm.cm_rate(m), tau_cm_recovery_ns=m.extra["tau_cm_recovery_ns"],
                 k_cd=m.k_cd, kappa_cm_ns_per_v=m.kappa_cm * 1e9,
                 lsa_tau_a_ns=1e9 / m.lsa_rates[0], lsa_tau_b_ns=1e9 / m.lsa_rates[1],
                 lsa_period_ns=2e9 * math.pi / m.lsa_rates[2],
                 **{f"lsa_c{j + 1}_mv": 1e3 * m.lsa_c[j] for j in range(6)},
                 lsa_misfit=m.extra["lsa_misfit"],
                 cm_dip_mv=m.extra["cm_dip_mv"], cm_dip_model_mv=m.extra["cm_dip_model_mv"],
                 cm0_mv=m.cm0 * 1e3, cm_dep_mv=m.cm_dep * 1e3,
                 r_cm_kohm=m.r_cm / 1e3, vn_sampled_uv=m.vn_sampled * 1e6,
                 vn_amp_uv=m.vn_amp * 1e6, fc_dm_mhz=m.extra["fc_dm_mhz"],
                 pm_dm_deg=m.extra["pm_dm_deg"], fc_cm_mhz=m.extra["fc_cm_mhz"],
                 pm_cm_deg=m.extra["pm_cm_deg"])
        params[name] = p
        out += [(f"{pre}{k}", v) for k, v in p.items()]
        # power by block, from the transistor step
        pw = {b: vdd * st["m_i" + b] * 1e3 for b in ("samp", "ota", "cmfb", "bias")}
        pw["iref"] = st["power_mw"] - sum(pw.values())
        out += [(f"{name}_p_{'sampler' if b == 'samp' else b}_mw", v) for b, v in pw.items()]
        # files for the datasheet
        write_settle(name, m, st)
        f, tdm, tcm = loops
        np.savetxt(os.path.join(WORK, f"loop_{name}.csv"),
                   np.column_stack([f, 20 * np.log10(abs(tdm)), np.degrees(np.angle(tdm)),
                                    20 * np.log10(abs(tcm)), np.degrees(np.angle(tcm))]),
                   delimiter=",", header="f_hz,dm_db,dm_deg,cm_db,cm_deg", comments="", fmt="%.6g")
        np.savetxt(os.path.join(WORK, f"noise_{name}.csv"),
                   np.column_stack([nd[:, 0], nd[:, 1] * 1e9]), delimiter=",",
                   header="f_hz,vn_nv_rthz", comments="", fmt="%.6g")
        if name == "fast":
            fast = m
    # the spectrum at 4 MS/s (fast mode), noise off and on
    cycles, n = 1021, 4096
    vin, y = vm.sine_record(fast, n=n, cycles=cycles)
    sfdr, _ = vm.sfdr_snr(y, cycles)
    _, yn = vm.sine_record(fast, n=n, cycles=cycles, noise_seed=1)
    _, snr = vm.sfdr_snr(yn, cycles)
    sp = vm.spectrum_db(y)
    np.savetxt(os.path.join(WORK, "spectrum.csv"),
               np.column_stack([np.arange(len(sp)) * 4e6 / n, sp]), delimiter=",",
               header="f_hz,dbfs", comments="", fmt="%.6g")
    with open(os.path.join(WORK, "params.json"), "w") as f:
        json.dump(params, f, indent=1)
    with open(os.path.join(WORK, "equations.md"), "w") as f:
        f.write(vm.EQUATIONS.lstrip())
    out = [("agree_pct_fs", worst), ("sfdr_db", sfdr), ("snr_db", snr)] + out
    for k, v in out:
        if not math.isfinite(v):
            raise Failed(f"{k} = {v}")
        print(f"{k} = {v:.6g}")


def settling_rows(m, st, pre):
    """The settling times and the error ratio, model against transistors, with the figures of the
    rows model_t_MODE and model_ratio_MODE. For each polarity: the times at which the settling
    error falls below 0.1, 0.05 and 0.02% of FS for good (settle_times), ns from p2's 50% point,
    transistors (their step, full precision) and model (its step from the reset output); the
    error at the sampling instant of each. The numerical floor is the largest change of the
    transistors' error at the sampling instant when the step deck's reltol (1e-4) is halved."""
    tr, tr_half = st["tran"], st["tran_half"]
    out, diffs, floor, errs = [], [], 0.0, {}
    for pol, vin in (("pos", VIN_FS), ("neg", -VIN_FS)):
        tm, ym = vm.step(m, np.array([vin]), keep=True)
        e_m = (ym[:, 0] - vm.settled_output(m, vin)) / vm.FS * 100
        t_t, t_m = settle_times(*tr[pol]), settle_times(tm, e_m)
        for lev, a, b in zip(THRESHOLDS, t_t, t_m):
            lab = f"{lev:g}".replace(".", "p")
            out += [(f"{pre}t{lab}_{pol}_tran_ns", a * 1e9), (f"{pre}t{lab}_{pol}_model_ns", b * 1e9)]
            if not a > 0:
                raise Failed(f"{pre}{pol}: the transistors' error is never above {lev}% of FS")
            diffs.append(100 * abs(b / a - 1))
        errs[pol] = (e_m[-1], tr[pol][1][-1])
        floor = max(floor, abs(tr[pol][1][-1] - tr_half[pol][1][-1]))
    figs = []
    for pol in ("pos", "neg"):
        e_m, e_t = errs[pol]
        figs.append(ratio_figure(e_m, e_t, floor))
        out += [(f"{pre}err_ts_{pol}_tran_pct_fs", e_t), (f"{pre}err_ts_{pol}_model_pct_fs", e_m),
                (f"{pre}err_ratio_{pol}", e_m / e_t if e_t else math.inf)]
    out += [(f"{pre}t_diff_worst_pct", max(diffs)), (f"{pre}floor_pct_fs", floor),
            (f"{pre}ratio_row", max(figs, key=ratio_badness))]
    return out


def write_settle(name, m, st):
    """Signed settling error against time, +FS step, transistors and model, % of FS."""
    d = load(f"step_{name}.dat", 4)
    t, vod = d[:, 0], d[:, 1]
    t2 = st["m_tsp"] - m.t_sample            # p2's 50% point of the measured +FS cycle
    tm, ym = vm.step(m, np.array([VIN_FS]), t_end=1.1 * m.t_sample, keep=True)
    final = vm.settled_output(m, VIN_FS)
    tt = tm[1:]
    tran = (np.interp(t2 + tt, t, vod) - st["vfp"]) / vm.FS * 100
    mod = (ym[1:, 0] - final) / vm.FS * 100
    step = max(1, len(tt) // 2000)
    np.savetxt(os.path.join(WORK, f"settle_{name}.csv"),
               np.column_stack([tt[::step] * 1e9, tran[::step], mod[::step]]), delimiter=",",
               header="t_ns,tran_err_pct_fs,model_err_pct_fs", comments="", fmt="%.6g")


if __name__ == "__main__":
    try:
        main()
    except Failed as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
