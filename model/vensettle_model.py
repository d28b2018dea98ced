"""vensettle behavioural model: the switched-capacitor gain-of-two stage, one sample at a time.

Every term is a function below with its formula in its docstring. The parameters (class Mode) have
physical names and units and come from block simulations at one corner (benches/model.py fits them);
nothing here is tuned to the transistor step that the model is compared with.

Signals are differential unless named cm: vin is the sampled input (+-0.4 V full scale), vd the
output (+-0.8 V), t = 0 the 50% point of p2's rising edge. Full scale FS = 1.6 V.

The stage in p2 (amplification), charge conservation on each summing node:
    vx = beta (vd - G_id vin),  beta = Cf / (Cs + Cf + Cin),  G_id = Cs / Cf
and the OTA drives vd = -A vx. The model carries seven states:
    w    the first stage's integrator (Miller) output, V
    q    the output stage's lag, V: the output follows (1 + a) q - a w, w through the loop's
         excess phase (1 - s/zr) / (1 + s/p2), the Miller capacitor's right-half-plane zero zr
         and the output pole p2 (a = p2 / zr)
    vd   the differential output, V (follows that, at most at the sides' slew rates)
    vc   the output CM error, V: what slewing leaves on the output nodes, returned by the CM loop
    ya, yb, yc   what slewing leaves in the stage's slower nodes (aftermath): one real mode (ya)
         and one ringing pair (yb + j yc), each driven by the squared output rate; the output
         carries them past the DM loop (measured_output)
"""
import math
from dataclasses import dataclass, field

import numpy as np

K_B = 1.380649e-23   # J/K
FS = 1.6             # V, differential output full scale (peak to peak)


@dataclass
class Mode:
    """The parameters of one mode at one corner (SI units; names say the unit where not SI)."""
    name: str                 # "fast" or "lp"
    t_sample: float           # s, sampling instant after p2's 50% point (110 ns, 0.9 us)
    s_vin: np.ndarray         # V, input levels of the sampler's run with an ideal amplifier
    s_out: np.ndarray         # V, its output at those levels (charge transfer, injection and
                              # tracking included; the amplifier's 1e6 taken out)
    cs: float                 # F, sampling capacitor a side (with its parasitics), held p1
    cf: float                 # F, feedback capacitor a side, held p1
    cin: float                # F, the rest of the summing node (OTA input, switches, wiring)
    beta: float               # feedback factor in p2, v(sp,sn)/v(outp,outn) at 1 MHz
    t0: float                 # DC loop gain, V/V (differential loop, held p2)
    p1: float                 # rad/s, the loop's dominant pole
    zr: float                 # rad/s, the loop's right-half-plane zero (the Miller zero)
    p2: float                 # rad/s, the loop's second pole (the output pole)
    a_vd: np.ndarray          # V, differential output points of the OTA's DC transfer
    a_inc: np.ndarray         # V/V, the OTA's incremental open-loop gain at those points
    sr_rise_p: float          # V/s, outp rising (largest rate seen in a full-scale charge step)
    sr_fall_p: float          # V/s, outp falling
    sr_rise_n: float          # V/s, outn rising
    sr_fall_n: float          # V/s, outn falling
    tc0: float                # CM loop DC gain, V/V
    pc1: float                # rad/s, CM loop pole: the CM error returns at pc1 (1 + tc0)
                              # (fitted with kappa_cm to the CM of a held-p2 charge step)
    k_cd: float               # V/V, DM output per CM output error at +FS, inside the DM loop
                              # (the closed-loop ratio at 1 MHz times 1 + T_dm; odd in vd)
    kappa_cm: float           # s/V, output CM rate per squared DM rate: the second stage's
                              # square law (fitted to the CM of a held-p2 charge step)
    lsa_rates: np.ndarray     # 1/s, the slewing aftermath's modes: [r_a, sigma, omega], the
                              # real mode's rate and the ringing pair's decay and frequency
                              # (fitted to the DM error of the held-p2 +FS and -FS steps)
    lsa_c: np.ndarray         # V, the aftermath's six weights: odd share (vd/0.8) of ya, yb, yc,
                              # then even share (vd/0.8)^2 of the same (fitted with lsa_rates)
    cm0: float                # V, output CM at the start of p2 less its value held in p2
    cm_dep: float             # V, vcmc - vcmref held in p2: the output CM error (passive CMFB)
    r_cm: float               # ohm, d(output CM)/d(CM current into the outputs), CM loop closed
    i2: float                 # A, second-stage load current a side
    vn_sampled: float         # V rms, sampled kT/C referred to the output
    vn_amp: float             # V rms, amplification phase, integrated .noise
    temp_k: float = 300.15    # K, for kT/C
    extra: dict = field(default_factory=dict)   # figures printed beside (not used by the model)
    g_cum: np.ndarray = field(init=False, repr=False)   # integral of 1/A at a_vd (from a_vd, a_inc)

    def __post_init__(self):
        """The cumulative integral of 1/A over the DC transfer's points, from the point nearest 0
        (trapezoids), once: ota_input_for_output reads it at every step of the integration."""
        inv = 1.0 / self.a_inc
        cum = np.concatenate([[0.0], np.cumsum(0.5 * (inv[1:] + inv[:-1]) * np.diff(self.a_vd))])
        self.g_cum = cum - np.interp(0.0, self.a_vd, cum)


# ---- static terms -----------------------------------------------------------------------------

def ideal_gain(m):
    """G_id = Cs / Cf: the charge gain of the capacitors alone (printed beside the sampler's)."""
    return m.cs / m.cf


def sampler_fit(m):
    """F_s(vin) = c0 + c1 vin + c2 vin^2 + c3 vin^3, least squares to the sampler's run with an
    ideal amplifier: what the stage would give with an infinite OTA gain (c1 = G_id with every
    parasitic, c0 the injection's offset)."""
    return np.polyfit(m.s_vin, m.s_out, 3)


def sampler_output(m, vin):
    """F_s(vin), the target the loop drives the output to."""
    return np.polyval(sampler_fit(m), vin)


def ota_input_for_output(m, vd):
    """g(vd) = integral from 0 to vd of dv / A(v): the OTA's differential input that holds its
    output at vd, from the incremental gain A(v) of its DC transfer at the corner (trapezoids,
    A linear between the measured points; no offset: the nominal circuit has none)."""
    vd = np.asarray(vd, dtype=float)
    x = m.a_vd
    lo, hi = x[0], x[-1]
    inside = np.interp(np.clip(vd, lo, hi), x, m.g_cum)
    # beyond the table: the end gains held
    return (inside + np.where(vd > hi, (vd - hi) * (1.0 / m.a_inc[-1]), 0)
            + np.where(vd < lo, (vd - lo) * (1.0 / m.a_inc[0]), 0))


def settled_output(m, vin):
    """The settled output vd of  vd + g(vd) / beta = F_s(vin)  (the loop's static balance,
    vx = -g(vd) and vx = beta (vd - F_s(vin))), solved by Newton's method."""
    vin = np.asarray(vin, dtype=float)
    target = sampler_output(m, vin)
    vd = target.copy()
    for _ in range(40):
        f = vd + ota_input_for_output(m, vd) / m.beta - target
        a = np.interp(np.clip(vd, m.a_vd[0], m.a_vd[-1]), m.a_vd, m.a_inc)
        vd = vd - f / (1.0 + 1.0 / (a * m.beta))
    return vd


def gain_error_pct(m, vin_fs=0.4):
    """Gain error, as the specification defines it: 100 |G/2 - 1| with
    G = (vd(+FS) - vd(-FS)) / (2 vin_fs)."""
    g = (settled_output(m, vin_fs) - settled_output(m, -vin_fs)) / (2 * vin_fs)
    return 100 * abs(g / 2 - 1)


def third_order_dbc(m, vin_amp=0.395):
    """HD3 of the static transfer for a sine of amplitude vin_amp: the transfer fitted with
    vd = c1 vin + c3 vin^3 (odd, least squares over +-vin_amp); HD3 = (c3 a^3 / 4) / (c1 a)."""
    v = np.linspace(-vin_amp, vin_amp, 81)
    y = settled_output(m, v)
    c1, c3 = np.linalg.lstsq(np.stack([v, v ** 3], 1), y, rcond=None)[0]
    return 20 * math.log10(abs(c3 * vin_amp ** 3 / 4) / abs(c1 * vin_amp) + 1e-30)


# ---- settling ---------------------------------------------------------------------------------

def gbw(m):
    """The OTA's unity-gain frequency, rad/s: omega_u = T0 p1 / beta, from the loop
    T(s) = T0 / (1 + s/p1) x (1 - s/zr) / (1 + s/p2) divided by the feedback factor."""
    return m.t0 * m.p1 / m.beta


def first_stage(m, e, up):
    """The first stage's drive of the Miller integrator, in V/s at the output:
        omega_u S(e),  S(e) = e_sl tanh(e / e_sl),  e_sl = SR_int / omega_u,
    linear (gm1 / Cc) for small e and limited to SR_int, the output rate that the tail current
    gives through Cc. SR_int is the faster side's measured rate in that direction, doubled (the
    tail is shared by both sides; the slower side is held back by its own output stage)."""
    wu = gbw(m)
    sr_up = 2 * max(m.sr_rise_p, m.sr_fall_n)     # vd rising: outp up, outn down
    sr_dn = 2 * max(m.sr_fall_p, m.sr_rise_n)     # vd falling
    sr = np.where(up, sr_up, sr_dn)
    return sr * np.tanh(wu * e / sr)


def side_rates(m, r):
    """Each side's output rate when the loop asks for d vd / dt = r: half of it a side, each
    clipped at that side's measured slew rate in its direction (the second stage's load current
    against its driver). Returns (d vd / dt, d cm / dt): a slower side moves the CM."""
    half = 0.5 * r
    up = r >= 0
    p = np.where(up, np.minimum(half, m.sr_rise_p), np.maximum(half, -m.sr_fall_p))
    n = np.where(up, np.maximum(-half, -m.sr_fall_n), np.minimum(-half, m.sr_rise_n))
    return p - n, 0.5 * (p + n)


def cm_rate(m):
    """The rate at which the CM loop returns the output CM error, 1/s: pc1 (1 + Tc0), the loop
    Tc(s) = Tc0 / (1 + s/pc1) closed around the output nodes, where slewing leaves its charge
    (the CM error decays to zero: the dip is charge, not a standing offset)."""
    return m.pc1 * (1 + m.tc0)


def aftermath_drive(m, dvd):
    """The aftermath's drive u = (vd' / SR)^2 / t_s, SR = the faster of outp's rise and outn's
    fall, t_s the sampling instant: 1 / t_s while the output slews at full rate, about 0 in the
    linear tail (so a mode's state is about the time spent slewing over t_s)."""
    return (dvd / max(m.sr_rise_p, m.sr_fall_n)) ** 2 / m.t_sample


def derivatives(m, target, s):
    """The state equations (s = [w, q, vd, vc, ya, yb, yc]):
        e    = beta (F_s(vin) - vo)                     the OTA's input (sign: drives vo up),
                                                        vo = loop_output: the loop sees the
                                                        CM error's small-signal share too
        w'   = omega_u S(e) - omega_u g(w)              Miller integrator; g(w) = w / A0 for a
                                                        constant gain, the DC transfer here
        q'   = p2 (w - q)                               the output pole
        u    = (1 + a) q - a w,  a = p2 / zr            w through the loop's excess phase
                                                        (1 - s/zr) / (1 + s/p2)
        r    = (1 + a) q' - a w' + p2 (u - vd)          the rate of u (the last term brings vd
                                                        back to u after a clipped stretch)
        vd', d = side_rates(r)                          each side clipped at its slew rate
        vc'  = d - kappa vd'^2 - pc1 (1 + Tc0) vc       CM left by unequal sides and pulled
                                                        down while the drivers' gates are
                                                        driven apart (i ~ (Vov +- dv)^2),
                                                        returned by the CM loop
        ya'  = u - r_a ya                               the aftermath's real mode and ringing
        (yb + j yc)' = u - (sigma - j omega)(yb + j yc)  pair, u = aftermath_drive(vd'),
                                                        (vd' / SR)^2 / t_s
    """
    w, q, vd, vc, ya, yb, yc = s
    e = m.beta * (target - loop_output(m, s))
    dw = first_stage(m, e, e >= 0) - gbw(m) * ota_input_for_output(m, w)
    dq = m.p2 * (w - q)
    a = m.p2 / m.zr
    r = (1 + a) * dq - a * dw + m.p2 * ((1 + a) * q - a * w - vd)
    dvd, dcm = side_rates(m, r)
    u = aftermath_drive(m, dvd)
    ra, sig, om = m.lsa_rates
    return np.array([dw, dq, dvd, dcm - m.kappa_cm * dvd ** 2 - cm_rate(m) * vc,
                     u - ra * ya, u - sig * yb - om * yc, om * yb - sig * yc])


def loop_output(m, s):
    """The differential output as the DM loop sees it: vd + k_cd (vd / 0.8 V) vc, the CM error
    converted to DM by the two sides' unequal operating points at large swing, at a small signal
    (k_cd the conversion inside the DM loop, which corrects it; it changes sign with vd)."""
    vd, vc = s[2], s[3]
    return vd + m.k_cd * (vd / 0.8) * vc


def aftermath(m, s):
    """The slewing's aftermath at the output, past the DM loop:
        x = vd / 0.8 V,  y = [ya, yb, yc]
        v_a = x (c1 ya + c2 yb + c3 yc) + x^2 (c4 ya + c5 yb + c6 yc)
    After a full-scale step the transistors' DM error keeps a tail that the small-signal loop
    (which meets the held-p2 loop gain to 0.1 dB up to its crossover) does not have: at tt, fast,
    0.35% of FS at 44 ns where the loop alone leaves 0.008%, falling through zero near 77 ns and
    back by 0.012% at 88 ns; the output CM does not explain it (the held step's CM error, through
    any lag of 0.5 to 30 ns, meets it no better than 82% rms). Slewing leaves charge in nodes
    slower than the loop; the tail is modelled as the modes that the squared output rate drives,
    the odd share changing sign with the output (x) and the even share not (the two sides recover
    unequally: -FS overshoots by 0.021% of FS where +FS overshoots by 0.012%). The rates and the
    weights are fitted to the DM error of the held-p2 +FS and -FS steps (benches/model.py,
    fit_aftermath); they are not read from a node of the circuit. (Figures: model runs of
    2026-12-26 at tt, build/signoff/me.mod1_tt.)"""
    x = s[2] / 0.8
    y = s[4:7]
    c = m.lsa_c
    return x * (c[0] * y[0] + c[1] * y[1] + c[2] * y[2]) + x ** 2 * (c[3] * y[0] + c[4] * y[1]
                                                                     + c[5] * y[2])


def measured_output(m, s):
    """The differential output as the SAR sees it: vo_SAR = vo + v_a, vo = loop_output, v_a =
    aftermath."""
    return loop_output(m, s) + aftermath(m, s)


def cm_along(m, t, d, dvd, vc0):
    """The CM equation alone along a given DM trajectory (d and vd' at the times t, linear between
    them, vc(0) = vc0): vc(t) = exp(-k t) (vc0 + integral of (d - kappa vd'^2) exp(k t)),
    k = pc1 (1 + Tc0). The bench fits kappa and pc1 with it."""
    k = cm_rate(m)
    u = (d - m.kappa_cm * dvd ** 2) * np.exp(k * t)
    acc = np.concatenate([[0.0], np.cumsum(0.5 * (u[1:] + u[:-1]) * np.diff(t))])
    return np.exp(-k * t) * (vc0 + acc)


def step(m, vin, t_end=None, dt=None, keep=False, cm_start=None):
    """One amplification phase from the reset output (vd = 0 at t = 0, the output CM cm0 away from
    its held value), integrated by fourth-order Runge-Kutta with a fixed step. vin may be an
    array (one sample each). Returns the output at t_end, and with keep the time axis and the
    output at every step; with keep="states", every state. cm_start replaces cm0."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    target = sampler_output(m, vin)
    t_end = m.t_sample if t_end is None else t_end
    if dt is None:
        # a fortieth of the fastest time constant in the model, at most 0.05 ns
        fastest = max(m.zr, m.p2, gbw(m) * m.beta, cm_rate(m), m.lsa_rates[0],
                      math.hypot(m.lsa_rates[1], m.lsa_rates[2]))
        dt = min(0.025 / fastest, 5e-11)
    n = int(math.ceil(t_end / dt))
    dt = t_end / n
    z = np.zeros_like(vin)
    s = np.array([z, z, z, z + (m.cm0 if cm_start is None else cm_start), z, z, z])
    record = (lambda s: s.copy()) if keep == "states" else (lambda s: measured_output(m, s))
    ts, ys = [0.0], [record(s)]
    for k in range(n):
        k1 = derivatives(m, target, s)
        k2 = derivatives(m, target, s + 0.5 * dt * k1)
        k3 = derivatives(m, target, s + 0.5 * dt * k2)
        k4 = derivatives(m, target, s + dt * k3)
        s = s + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if keep:
            ts.append((k + 1) * dt)
            ys.append(record(s))
    if keep:
        return np.array(ts), np.array(ys)
    return measured_output(m, s)


def settling_error(m, vin):
    """The signed settling error at the sampling instant, V: step(vin) - settled_output(vin)."""
    return step(m, vin) - settled_output(m, vin)


# ---- common mode ------------------------------------------------------------------------------

def cm_error(m):
    """The static output CM error of the passive CMFB: it passes vcmc's departure from vcmref to
    the output one to one, vout_cm - vcm = vcmc - vcmref = cm_dep; the CM loop (gain tc0) makes
    the departure dI2 / gm_t for a current imbalance dI2 of the second stage, r_cm = 1/gm_t x
    tc0 / (1 + tc0) measured with the loop closed."""
    return m.cm_dep


def cm_per_mirror_mismatch(m, pct=1.0):
    """Output CM error per pct % of the second stage's mirror mismatch (load against driver),
    carried by the tracking transistors: dV = (pct / 100) I2 r_cm. This is the share of the CM
    error that the switched refresh corrects."""
    return pct / 100 * m.i2 * m.r_cm


def mirror_mismatch_equivalent_pct(m):
    """The mirror mismatch that the nominal departure stands for: 100 cm_dep / (I2 r_cm)."""
    return 100 * m.cm_dep / (m.i2 * m.r_cm)


# ---- noise ------------------------------------------------------------------------------------

def sampled_noise(m):
    """kT/C frozen on each summing node when p1e opens, referred to the output by Cf:
    vn_s = sqrt(2 k T (Cs + Cf + Cin)) / Cf (both sides)."""
    return math.sqrt(2 * K_B * m.temp_k * (m.cs + m.cf + m.cin)) / m.cf


def sample_noise_rms(m):
    """One sample's output noise: sqrt(vn_s^2 + vn_amp^2), vn_amp the amplification phase's
    .noise integrated; the two are independent."""
    return math.sqrt(m.vn_sampled ** 2 + m.vn_amp ** 2)


def noise_draw(m, n, seed):
    """n samples' output noise, V: a seeded Gaussian draw of rms sample_noise_rms."""
    return np.random.default_rng(seed).normal(0.0, sample_noise_rms(m), n)


# ---- spectrum ---------------------------------------------------------------------------------

def sine_record(m, n=4096, cycles=1021, amp_fs=0.99, noise_seed=None):
    """The model's output samples for a coherent sine: vin[k] = a sin(2 pi cycles k / n),
    a = amp_fs x 0.4 V (cycles odd and prime to n, so every sample is a new phase), each sample
    its own amplification phase (the output is reset in p1, so a sample has no memory of the
    last). With noise_seed, each sample gets its noise draw."""
    k = np.arange(n)
    vin = amp_fs * 0.4 * np.sin(2 * np.pi * cycles * k / n)
    y = step(m, vin)
    if noise_seed is not None:
        y = y + noise_draw(m, n, noise_seed)
    return vin, y


def spectrum_db(y):
    """Power spectrum in dB of full scale (a sine of 0.8 V peak is 0 dBFS), rectangular window
    (the record is coherent), bins 0 .. n/2."""
    n = len(y)
    s = np.abs(np.fft.rfft(y)) / (n / 2)
    return 20 * np.log10(s / 0.8 + 1e-300)


def sfdr_snr(y, cycles):
    """SFDR: the carrier's bin against the largest other bin (DC left out), dB. SNR: carrier
    power against all other bins but the first nine harmonics and DC, dB."""
    n = len(y)
    p = np.abs(np.fft.rfft(y)) ** 2
    carrier = p[cycles]
    others = p.copy()
    others[0] = 0
    others[cycles] = 0
    sfdr = 10 * math.log10(carrier / others.max())
    harm = {(h * cycles) % n for h in range(2, 10)}
    harm = {min(b, n - b) for b in harm}
    noise = sum(p[b] for b in range(1, len(p)) if b != cycles and b not in harm)
    snr = 10 * math.log10(carrier / noise)
    return sfdr, snr


# ---- the equations, as the datasheet prints them ------------------------------------------------

EQUATIONS = r"""
| term | equation | parameters |
|---|---|---|
| charge balance, p2 | vx = beta (vd - F_s(vin)), beta = Cf / (Cs + Cf + Cin) | beta (held p2, 1 MHz); Cs, Cf, Cin (held p1, 1 MHz impedances) for kT/C |
| sampler | F_s(vin) = c0 + c1 vin + c2 vin^2 + c3 vin^3 (c1 = Cs/Cf with its parasitics) | the sampler alone with an ideal amplifier, ten input levels, the mode's timing |
| static gain and nonlinearity | vd + g(vd) / beta = F_s(vin), g(vd) = integral of dv / A(v) | A(v): the OTA's incremental DC gain over its output swing |
| gain error | 100 abs(G/2 - 1), G = (vd(+FS) - vd(-FS)) / 0.8 V | |
| loop | T(s) = T0 / (1 + s/p1) x (1 - s/zr) / (1 + s/p2), omega_u = T0 p1 / beta | T0 (DC); p1, zr and p2 fitted to the held-p2 loop gain from 0.2 to 5 times its crossover (least squares on log T) |
| first stage (slewing) | w' = omega_u (S(e) - g(w)), S(e) = e_sl tanh(e / e_sl), e_sl = SR_int / omega_u | SR_int = 2 x the faster side's measured rate; beside it the current limits: the tail's Itail / (2 Cc) a side, and the second stage's load current I2 against its driver |
| output stage | vd follows (1 + a) q - a w, q' = p2 (w - q), a = p2 / zr; vd' is r/2 a side, each side clipped at its own slew rate | SR rise/fall for outp and outn |
| CM loop | vc' = (p' + n')/2 - kappa vd'^2 - pc1 (1 + Tc0) vc | Tc0: DC gain of the held-p2 CM loop gain; pc1 with kappa: the CM of a held-p2 full-scale charge step met (least squares); vc(0) = cm0 |
| CM to DM, small signal | vo = vd + k_cd (vd / 0.8 V) vc, inside the DM loop (e = beta (F_s(vin) - vo)) | k_cd: DM per CM output at +-FS, CM current injected, held p2, times 1 + T_dm at 1 MHz |
| slewing aftermath | vo_SAR = vo + x (c1 ya + c2 yb + c3 yc) + x^2 (c4 ya + c5 yb + c6 yc), x = vd / 0.8 V, past the DM loop; ya' = u - r_a ya, (yb + j yc)' = u - (sigma - j omega)(yb + j yc), u = (vd' / SR)^2 / t_s (t_s the sampling instant) | r_a, sigma, omega and c1 to c6: the DM errors of the held-p2 +FS and -FS charge steps met (least squares, relative, from the time each stays below 1% of FS to 1.3 sampling instants) |
| CM dip | the term - kappa vd'^2 of the CM loop's equation | kappa: with pc1, the CM of the held-p2 full-scale charge step met |
| CMFB error | vout_cm - vcm = vcmc - vcmref = dI2 r_cm; per 1% mirror mismatch 0.01 I2 r_cm | r_cm (CM current into the outputs, loop closed), I2 |
| noise | vn^2 = 2 k T (Cs + Cf + Cin) / Cf^2 + vn_amp^2; a sample's noise a seeded draw | vn_amp: .noise held in p2, integrated |
"""
