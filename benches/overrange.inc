* overrange.inc: the vensettle over-range bench (issue 11, part 7), shared by overrange_fast.sp and
* overrange_lp.sp. The SAR's sources can overshoot: a sample of 110% of full scale followed by a
* full-scale sample of the other sign, both ways round. The 110% output (+-0.44 V a side) stays
* inside the second stage's swing: it falls at most 0.021% short of twice its input at the four
* corners (ovp_short_pct, ovn_short_pct; signoff sim of 2026-12-25 22:23, extracted core).
* The deck sets: tper (period), tp1 (p1 width), tp2 (p2 width), tsmp (sampling instant after the
* 50% point of p2's rising edge), nst (start-up cycles, even), nrec (samples watched after each
* over-range sample, even), lpmode (0 fast, 1 low power). Widths and instants are between 50%
* points; clocks, supply ramp, sources and load are the step benches' (step.inc).
*
* Timeline, regular cycles k = 0 .. c (cycle k starts with p1 rising at t0 + k*tper), input sign
* (-1)^k as in the step benches, +-0.2 V a side around 0.9 V, changing 5 ns after p2 rises:
*   0 .. nst-1      start-up (the supply ramp lies in it); nothing measured but the CM
*   a = nst         +110% (+-0.22 V a side): the clipped sample
*   a+1             -FS: measured (settling error against vfn)
*   a+2 .. a+nrec   FS, alternating: the CM's recovery
*   b = a+nrec+1    -110% (odd cycle)
*   b+1             +FS: measured (against vfp)
*   b+2 .. b+nrec   FS, alternating
*   c = b+nrec+1    +110%, then L1: -FS with p2 ten times longer (vfn at 10*tsmp after its p2 rise)
*   d               -110% (a regular cycle after L1), then L2: +FS with the long p2 (vfp)
* So each v_final, like each measured sample, is the same full-scale sample following a 110% one.
* Output CM: each sample's CM at its sampling instant, against its settled value, the CM of the
* last sample of the same sign before the over-range one (the + and - samples' CM differ by the
* output stage's nonlinearity). The state before each over-range sample counts as settled when
* the CM moved less than 1 mV over the last two cycles (samples k-1 against k-3 and k-2 against
* k-4, like against like); where it did not, the row's figure is printed as nan (not measured).

.param tno = 2.5n     $ non-overlap between 50% points (step.inc)
.param ted = 0.2n     $ phase edges
.param tre = 1u       $ supply ramp: vdd and every bench source from 0
.param t0 = 10n       $ first p1 rising edge
.param tin = 1n       $ input edges
.param ovr = 1.1      $ the over-range sample, a share of full scale
.param na = {nst}
.param nb = {nst + nrec + 1}
.param nc = {nst + 2*nrec + 2}
.param tperl = {tp1 + 2*tno + 10*tp2}     $ period of the long cycles
.param tl0 = {t0 + (nc+1)*tper}            $ L1 starts after cycle c
.param tdd = {tl0 + tperl}                 $ cycle d
.param tl1 = {tdd + tper}                  $ L2
.param tend = {tl1 + tperl}
.param tch = {tp1 + tno + 5n}              $ input change, from the start of the cycle before

.csparam nst = {nst}
.csparam nrec = {nrec}
.csparam na = {na}
.csparam nb = {nb}
.csparam t0 = {t0}
.csparam tper = {tper}
.csparam tsoff = {tp1 + tno + tsmp}
.csparam tfn = {tl0 + tp1 + tno + 10*tsmp}
.csparam tfp = {tl1 + tp1 + tno + 10*tsmp}
.csparam tinp = {tl1 + tp1/2}
.csparam tinn = {tl0 + tp1/2}
.csparam tinop = {t0 + na*tper + tp1/2}
.csparam tinon = {t0 + nb*tper + tp1/2}
.csparam tend = {tend}
.csparam tmx = {tper/250}

* supply ramp; every other bench source follows it through v(vdd)/vdd
vvdd vdd 0 pwl(0 0 {tre} {vdd})

* unit (0..1) phases: cycles 0 .. c, L1, d, L2
vu1a u1a 0 pulse(0 1 {t0-ted/2} {ted} {ted} {tp1-ted} {tper} {nc+1})
vu1b u1b 0 pulse(0 1 {tl0-ted/2} {ted} {ted} {tp1-ted} {tperl+tper} 2)
vu1c u1c 0 pulse(0 1 {tdd-ted/2} {ted} {ted} {tp1-ted} {tper} 1)
vuea uea 0 pulse(0 1 {t0-ted/2} {ted} {ted} {tp1-1n-ted} {tper} {nc+1})
vueb ueb 0 pulse(0 1 {tl0-ted/2} {ted} {ted} {tp1-1n-ted} {tperl+tper} 2)
vuec uec 0 pulse(0 1 {tdd-ted/2} {ted} {ted} {tp1-1n-ted} {tper} 1)
vu2a u2a 0 pulse(0 1 {t0+tp1+tno-ted/2} {ted} {ted} {tp2-ted} {tper} {nc+1})
vu2b u2b 0 pulse(0 1 {tl0+tp1+tno-ted/2} {ted} {ted} {10*tp2-ted} {tperl+tper} 2)
vu2c u2c 0 pulse(0 1 {tdd+tp1+tno-ted/2} {ted} {ted} {tp2-ted} {tper} 1)
* input sign: (-1)^k for cycles 0 .. c (sga; +1 from cycle c on), -1 for L1 and d (sgb)
vsga sga 0 pulse(1 -1 {t0+tch} {tin} {tin} {tper-tin} {2*tper} {nc/2})
vsgb sgb 0 pwl(0 0 {t0+nc*tper+tch} 0 {t0+nc*tper+tch+tin} -2 {tdd+tch} -2
+ {tdd+tch+tin} 0)
* input size: 1 (full scale), ovr for cycles a, b, c and d (held from 5 ns after the previous
* p2's rise to 5 ns after its own)
vamp amp 0 pwl(0 1
+ {t0+(na-1)*tper+tch} 1 {t0+(na-1)*tper+tch+tin} {ovr} {t0+na*tper+tch} {ovr} {t0+na*tper+tch+tin} 1
+ {t0+(nb-1)*tper+tch} 1 {t0+(nb-1)*tper+tch+tin} {ovr} {t0+nb*tper+tch} {ovr} {t0+nb*tper+tch+tin} 1
+ {t0+(nc-1)*tper+tch} 1 {t0+(nc-1)*tper+tch+tin} {ovr} {t0+nc*tper+tch} {ovr} {t0+nc*tper+tch+tin} 1
+ {tl0+tch} 1 {tl0+tch+tin} {ovr} {tdd+tch} {ovr} {tdd+tch+tin} 1)

* phases 0..vdd (they ramp with the supply)
bp1 p1 0 v = v(vdd)*(v(u1a)+v(u1b)+v(u1c))
bp1b p1b 0 v = v(vdd)*(1-v(u1a)-v(u1b)-v(u1c))
bp1e p1e 0 v = v(vdd)*(v(uea)+v(ueb)+v(uec))
bp1eb p1eb 0 v = v(vdd)*(1-v(uea)-v(ueb)-v(uec))
bp2 p2 0 v = v(vdd)*(v(u2a)+v(u2b)+v(u2c))
bp2b p2b 0 v = v(vdd)*(1-v(u2a)-v(u2b)-v(u2c))
* input +-0.2 V (full scale) or +-0.22 V (110%) per side around 0.9 V, vcm 0.9 V, lp, iref
binp inp 0 v = v(vdd)/{vdd}*(0.9 + 0.2*v(amp)*(v(sga)+v(sgb)))
binn inn 0 v = v(vdd)/{vdd}*(0.9 - 0.2*v(amp)*(v(sga)+v(sgb)))
bvcm vcm 0 v = v(vdd)/{vdd}*0.9
blp lp 0 v = {lpmode}*v(vdd)
* reference current, 10 uA by default; signoff's --at iref_val=... or a corner's params sets it
* (signoff repeats its parameters after the deck's text, so its value wins over this default)
.param iref_val = 10u
biref vdd iref i = {iref_val}*v(vdd)/{vdd}

xdut inp inn outp outn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd 0 vensettle
* the SAR's sampling capacitance, 1 pF per side
clp outp 0 1p
cln outn 0 1p

* differential and common-mode output, vcmc departure (noiseless behavioural probes)
bvod vod 0 v = v(outp) - v(outn)
bvoc voc 0 v = (v(outp) + v(outn))/2
bvid vid 0 v = v(inp) - v(inn)
bdep dep 0 v = v(xdut.vcmc) - v(xdut.vcmref)

.save v(vod) v(voc) v(vid) v(dep) v(outp) v(outn)
* 0.05% of 0.8 V is 0.4 mV: a tighter relative tolerance than the default 1e-3 (step.inc)
.options reltol=1e-4

.control
set noaskquit
tran $&tmx $&tend 0 $&tmx
* v_final: -FS after +110% (L1), +FS after -110% (L2), and the inputs they sampled
meas tran vfn find v(vod) at=$&tfn
meas tran vfp find v(vod) at=$&tfp
meas tran vinn_s find v(vid) at=$&tinn
meas tran vinp_s find v(vid) at=$&tinp
meas tran vinop_s find v(vid) at=$&tinop
meas tran vinon_s find v(vid) at=$&tinon
let gain_signed = (vfp - vfn)/(vinp_s - vinn_s)
* the two blocks: j = 0 the block after +110% (prefix ovp), j = 1 after -110% (ovn)
let res = vector(2)
let drift = vector(2)
let rcyc = vector(2)
let cm0 = vector(2)
let cmv = vector(2)
let vclip = vector(2)
let short = vector(2)
let cmd1 = vector(2)
let cmd2 = vector(2)
let cmd3 = vector(2)
let j = 0
while j < 2
  let n0 = na
  let vf = vfn
  let vio = vinop_s
  if j > 0.5
    let n0 = nb
    let vf = vfp
    let vio = vinon_s
  end
  * settled CM: sample n0-2 (the over-range sample's sign), n0-1 (the other sign)
  let tk = t0 + (n0-1)*tper + tsoff
  meas tran cmo1 find v(voc) at=$&tk
  let tk = t0 + (n0-2)*tper + tsoff
  meas tran cmo2 find v(voc) at=$&tk
  let tk = t0 + (n0-3)*tper + tsoff
  meas tran cmo3 find v(voc) at=$&tk
  let tk = t0 + (n0-4)*tper + tsoff
  meas tran cmo4 find v(voc) at=$&tk
  let drift[j] = 1000*abs(cmo1 - cmo3)
  if abs(cmo2 - cmo4) > abs(cmo1 - cmo3)
    let drift[j] = 1000*abs(cmo2 - cmo4)
  end
  * the over-range sample itself: output, shortfall from twice its input, CM
  let tk = t0 + n0*tper + tsoff
  meas tran vo0 find v(vod) at=$&tk
  meas tran cmk find v(voc) at=$&tk
  let vclip[j] = vo0
  let short[j] = 100*(1 - vo0/(gain_signed*vio))
  let cmv[j] = cmk
  * the full-scale sample after it, against v_final
  let tk = t0 + (n0+1)*tper + tsoff
  meas tran vs1 find v(vod) at=$&tk
  let res[j] = 100*abs(vs1 - vf)/abs(vf)
  * the CM of samples n0 .. n0+nrec against the settled CM of their sign; recovery: the first
  * sample from which every watched one is within 5 mV (nrec+1: not within the watch)
  let rcyc[j] = 0
  let k = 0
  while k <= nrec
    let tk = t0 + (n0+k)*tper + tsoff
    meas tran cmk find v(voc) at=$&tk
    let cref = cmo2
    if k - 2*floor(k/2) > 0.5
      let cref = cmo1
    end
    let dev = 1000*(cmk - cref)
    if k = 0
      let cm0[j] = dev
    end
    if k = 1
      let cmd1[j] = dev
    end
    if k = 2
      let cmd2[j] = dev
    end
    if k = 3
      let cmd3[j] = dev
    end
    if abs(dev) > 5
      let rcyc[j] = k + 1
    end
    let k = k + 1
  end
  let j = j + 1
end
let ovp_settle_err_pct = res[0]
let ovn_settle_err_pct = res[1]
let ovp_pre_drift_mv = drift[0]
let ovn_pre_drift_mv = drift[1]
let ovp_vod_v = vclip[0]
let ovn_vod_v = vclip[1]
let ovp_short_pct = short[0]
let ovn_short_pct = short[1]
let ovp_cm_v = cmv[0]
let ovn_cm_v = cmv[1]
let ovp_cm0_mv = cm0[0]
let ovn_cm0_mv = cm0[1]
let ovp_cm1_mv = cmd1[0]
let ovn_cm1_mv = cmd1[1]
let ovp_cm2_mv = cmd2[0]
let ovn_cm2_mv = cmd2[1]
let ovp_cm3_mv = cmd3[0]
let ovn_cm3_mv = cmd3[1]
let ovp_cm_recovery_cycles = rcyc[0]
let ovn_cm_recovery_cycles = rcyc[1]
print gain_signed vfp vfn
print ovp_settle_err_pct ovn_settle_err_pct ovp_pre_drift_mv ovn_pre_drift_mv
print ovp_vod_v ovn_vod_v ovp_short_pct ovn_short_pct ovp_cm_v ovn_cm_v
print ovp_cm0_mv ovp_cm1_mv ovp_cm2_mv ovp_cm3_mv ovp_cm_recovery_cycles
print ovn_cm0_mv ovn_cm1_mv ovn_cm2_mv ovn_cm3_mv ovn_cm_recovery_cycles
* the row's figure: the worse sign, measured only from a settled state
if ovp_pre_drift_mv < 1 and ovn_pre_drift_mv < 1
  let overrange_settle_err_pct = ovp_settle_err_pct
  if ovn_settle_err_pct > ovp_settle_err_pct
    let overrange_settle_err_pct = ovn_settle_err_pct
  end
  print overrange_settle_err_pct
else
  echo overrange: the state before an over-range sample had not settled (CM drift 1 mV or more)
  echo overrange_settle_err_pct = nan
end
.endc
