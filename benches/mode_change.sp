* vensettle mode_change bench: the samples to discard after the mode pin lp changes (first cut's
* review FR-2; architecture, section 3: mode_change_samples, a datasheet figure).
* The whole stage from a supply ramp, alternating full-scale inputs as in the step benches (+-0.2 V a
* side around 0.9 V), in seven segments of whole cycles, each starting with p1 rising (50%):
*   S1 fast x nst     start-up (the supply ramp lies in it); nothing measured
*   S2 fast long x 2  p2 ten times longer: v_final of +FS and -FS in fast mode (the step benches' way)
*   S3 fast x 4       steady fast samples (a check of the reference)
*   S4 lp x 6         lp rose 20 ns before S4's first p1: the samples after fast -> low power
*   S5 lp long x 2    v_final of +FS and -FS in low-power mode
*   S6 lp x 4         steady low-power samples
*   S7 fast x 6       lp fell 20 ns before S7's first p1: the samples after low power -> fast
* Every segment has an even count, so that cycle j of each segment samples (-1)^j full scale.
* A sample misses when its settling error against its mode's v_final (100 |v - v_final| / |v_final|,
* at 110 ns fast or 0.9 us low power after the 50% point of p2's rise) exceeds 0.05 %, or its output
* CM is more than 60 mV from 0.9 V. Samples to discard after a change: the index of the last sample
* of S4 (or S7) that misses, counted from 1 (0: none misses); if the last measured sample misses,
* the figure is the count measured plus one. Printed: mc_to_lp_samples, mc_to_fast_samples,
* mode_change_samples (the worse), and for the first three samples after each change the error and
* CM (mc_to_lp_err1_pct, mc_to_lp_cm1_mv, ...), the steady samples' worst error and CM
* (mc_steady_err_pct, mc_steady_cm_mv). The lp edge lands 10 ns before a p1, 2.5 ns after the last
* old-mode sample was taken; an edge inside a p2 before its sampling instant spoils that sample too.
.param tperf = 250n tp1f = 125n tp2f = 120n tsmpf = 110n
.param tperl = 2u tp1l = 1.05u tp2l = 0.945u tsmpl = 0.9u
.param nst = 16
.include ../spice/vensettle.spice

.param tno = 2.5n     $ non-overlap between 50% points
.param ted = 0.2n     $ phase edges
.param tre = 1u       $ supply ramp
.param t0 = 10n       $ first p1 rising edge
.param tin = 1n       $ input edges
.param tlp = 10n      $ lp edge before the first p1 of S4 and of S7, after the last old-mode sample
.param tflong = {tp1f + 2*tno + 10*tp2f}
.param tllong = {tp1l + 2*tno + 10*tp2l}
.param ts1 = {t0}
.param ts2 = {ts1 + nst*tperf}
.param ts3 = {ts2 + 2*tflong}
.param ts4 = {ts3 + 4*tperf}
.param ts5 = {ts4 + 6*tperl}
.param ts6 = {ts5 + 2*tllong}
.param ts7 = {ts6 + 4*tperl}
.param tend = {ts7 + 6*tperf}

.csparam tperf = {tperf}
.csparam tperl = {tperl}
.csparam tflong = {tflong}
.csparam tllong = {tllong}
.csparam sof = {tp1f + tno + tsmpf}
.csparam sol = {tp1l + tno + tsmpl}
.csparam sofl = {tp1f + tno + 10*tsmpf}
.csparam soll = {tp1l + tno + 10*tsmpl}
.csparam ts2 = {ts2}
.csparam ts3 = {ts3}
.csparam ts4 = {ts4}
.csparam ts5 = {ts5}
.csparam ts6 = {ts6}
.csparam ts7 = {ts7}
.csparam tend = {tend}

vvdd vdd 0 pwl(0 0 {tre} {vdd})

* unit (0..1) phases of each segment: p1 (u1*), p1e (ue*, 1 ns shorter), p2 (u2*)
vu11 u11 0 pulse(0 1 {ts1-ted/2} {ted} {ted} {tp1f-ted} {tperf} {nst})
vu12 u12 0 pulse(0 1 {ts2-ted/2} {ted} {ted} {tp1f-ted} {tflong} 2)
vu13 u13 0 pulse(0 1 {ts3-ted/2} {ted} {ted} {tp1f-ted} {tperf} 4)
vu14 u14 0 pulse(0 1 {ts4-ted/2} {ted} {ted} {tp1l-ted} {tperl} 6)
vu15 u15 0 pulse(0 1 {ts5-ted/2} {ted} {ted} {tp1l-ted} {tllong} 2)
vu16 u16 0 pulse(0 1 {ts6-ted/2} {ted} {ted} {tp1l-ted} {tperl} 4)
vu17 u17 0 pulse(0 1 {ts7-ted/2} {ted} {ted} {tp1f-ted} {tperf} 6)
vue1 ue1 0 pulse(0 1 {ts1-ted/2} {ted} {ted} {tp1f-1n-ted} {tperf} {nst})
vue2 ue2 0 pulse(0 1 {ts2-ted/2} {ted} {ted} {tp1f-1n-ted} {tflong} 2)
vue3 ue3 0 pulse(0 1 {ts3-ted/2} {ted} {ted} {tp1f-1n-ted} {tperf} 4)
vue4 ue4 0 pulse(0 1 {ts4-ted/2} {ted} {ted} {tp1l-1n-ted} {tperl} 6)
vue5 ue5 0 pulse(0 1 {ts5-ted/2} {ted} {ted} {tp1l-1n-ted} {tllong} 2)
vue6 ue6 0 pulse(0 1 {ts6-ted/2} {ted} {ted} {tp1l-1n-ted} {tperl} 4)
vue7 ue7 0 pulse(0 1 {ts7-ted/2} {ted} {ted} {tp1f-1n-ted} {tperf} 6)
vu21 u21 0 pulse(0 1 {ts1+tp1f+tno-ted/2} {ted} {ted} {tp2f-ted} {tperf} {nst})
vu22 u22 0 pulse(0 1 {ts2+tp1f+tno-ted/2} {ted} {ted} {10*tp2f-ted} {tflong} 2)
vu23 u23 0 pulse(0 1 {ts3+tp1f+tno-ted/2} {ted} {ted} {tp2f-ted} {tperf} 4)
vu24 u24 0 pulse(0 1 {ts4+tp1l+tno-ted/2} {ted} {ted} {tp2l-ted} {tperl} 6)
vu25 u25 0 pulse(0 1 {ts5+tp1l+tno-ted/2} {ted} {ted} {10*tp2l-ted} {tllong} 2)
vu26 u26 0 pulse(0 1 {ts6+tp1l+tno-ted/2} {ted} {ted} {tp2l-ted} {tperl} 4)
vu27 u27 0 pulse(0 1 {ts7+tp1f+tno-ted/2} {ted} {ted} {tp2f-ted} {tperf} 6)
* input sign: x = 1 from 5 ns after p2 of each even cycle rises until 5 ns after the next p2 rises
vx1 x1 0 pulse(0 1 {ts1+tp1f+tno+5n} {tin} {tin} {tperf-tin} {2*tperf} {nst/2})
vx2 x2 0 pulse(0 1 {ts2+tp1f+tno+5n} {tin} {tin} {tflong-tin} {2*tflong} 1)
vx3 x3 0 pulse(0 1 {ts3+tp1f+tno+5n} {tin} {tin} {tperf-tin} {2*tperf} 2)
vx4 x4 0 pulse(0 1 {ts4+tp1l+tno+5n} {tin} {tin} {tperl-tin} {2*tperl} 3)
vx5 x5 0 pulse(0 1 {ts5+tp1l+tno+5n} {tin} {tin} {tllong-tin} {2*tllong} 1)
vx6 x6 0 pulse(0 1 {ts6+tp1l+tno+5n} {tin} {tin} {tperl-tin} {2*tperl} 2)
vx7 x7 0 pulse(0 1 {ts7+tp1f+tno+5n} {tin} {tin} {tperf-tin} {2*tperf} 3)
* lp: high from 20 ns before S4 to 20 ns before S7
vulp ulp 0 pwl(0 0 {ts4-tlp-0.5n} 0 {ts4-tlp+0.5n} 1 {ts7-tlp-0.5n} 1 {ts7-tlp+0.5n} 0)

bp1 p1 0 v = v(vdd)*(v(u11)+v(u12)+v(u13)+v(u14)+v(u15)+v(u16)+v(u17))
bp1b p1b 0 v = v(vdd)*(1-v(u11)-v(u12)-v(u13)-v(u14)-v(u15)-v(u16)-v(u17))
bp1e p1e 0 v = v(vdd)*(v(ue1)+v(ue2)+v(ue3)+v(ue4)+v(ue5)+v(ue6)+v(ue7))
bp1eb p1eb 0 v = v(vdd)*(1-v(ue1)-v(ue2)-v(ue3)-v(ue4)-v(ue5)-v(ue6)-v(ue7))
bp2 p2 0 v = v(vdd)*(v(u21)+v(u22)+v(u23)+v(u24)+v(u25)+v(u26)+v(u27))
bp2b p2b 0 v = v(vdd)*(1-v(u21)-v(u22)-v(u23)-v(u24)-v(u25)-v(u26)-v(u27))
bsg sg 0 v = 1 - 2*(v(x1)+v(x2)+v(x3)+v(x4)+v(x5)+v(x6)+v(x7))
binp inp 0 v = v(vdd)/{vdd}*(0.9 + 0.2*v(sg))
binn inn 0 v = v(vdd)/{vdd}*(0.9 - 0.2*v(sg))
bvcm vcm 0 v = v(vdd)/{vdd}*0.9
blp lp 0 v = v(vdd)*v(ulp)
* reference current, 10 uA by default; signoff's --at iref_val=... or a corner's params sets it
* (signoff repeats its parameters after the deck's text, so its value wins over this default)
.param iref_val = 10u
biref vdd iref i = {iref_val}*v(vdd)/{vdd}

xdut inp inn outp outn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd 0 vensettle
* the SAR's sampling capacitance, 1 pF per side
clp outp 0 1p
cln outn 0 1p

bvod vod 0 v = v(outp) - v(outn)
bvoc voc 0 v = (v(outp) + v(outn))/2
.save v(vod) v(voc) v(sg) v(lp)
* 0.05% of 0.8 V is 0.4 mV: a tighter relative tolerance than the default 1e-3
.options reltol=1e-4

.control
set noaskquit
tran 1n $&tend 0 1n
* v_final of each mode: long cycle 0 samples +FS, long cycle 1 samples -FS
let tt = ts2 + sofl
meas tran vffp find v(vod) at=$&tt
let tt = ts2 + tflong + sofl
meas tran vffn find v(vod) at=$&tt
let tt = ts5 + soll
meas tran vflp find v(vod) at=$&tt
let tt = ts5 + tllong + soll
meas tran vfln find v(vod) at=$&tt
* error (%) and CM error (mV) of sample j of a segment: cycle j samples (-1)^j FS
let err = vector(22)
let cme = vector(22)
* rows 0..3: S3 (fast steady), 4..9: S4 (after fast -> lp), 10..13: S6 (lp steady),
* 14..19: S7 (after lp -> fast)
let k = 0
while k < 20
  if k < 4
    let tt = ts3 + k*tperf + sof
    let j = k
    let vfp = vffp
    let vfn = vffn
  end
  if k ge 4 and k lt 10
    let tt = ts4 + (k-4)*tperl + sol
    let j = k - 4
    let vfp = vflp
    let vfn = vfln
  end
  if k ge 10 and k lt 14
    let tt = ts6 + (k-10)*tperl + sol
    let j = k - 10
    let vfp = vflp
    let vfn = vfln
  end
  if k ge 14
    let tt = ts7 + (k-14)*tperf + sof
    let j = k - 14
    let vfp = vffp
    let vfn = vffn
  end
  meas tran vsk find v(vod) at=$&tt
  meas tran cmk find v(voc) at=$&tt
  let vf = vfp
  if j - 2*floor(j/2) > 0.5
    let vf = vfn
  end
  let err[k] = 100*abs(vsk - vf)/abs(vf)
  let cme[k] = 1000*abs(cmk - 0.9)
  let k = k + 1
end
* samples to discard after each change
let disc_lp = 0
let disc_fast = 0
let k = 0
while k < 6
  if err[4+k] gt 0.05 or cme[4+k] gt 60
    let disc_lp = k + 1
  end
  if err[14+k] gt 0.05 or cme[14+k] gt 60
    let disc_fast = k + 1
  end
  let k = k + 1
end
if disc_lp = 6
  let disc_lp = 7
end
if disc_fast = 6
  let disc_fast = 7
end
let mc_to_lp_samples = disc_lp
let mc_to_fast_samples = disc_fast
let mode_change_samples = disc_lp
if disc_fast > disc_lp
  let mode_change_samples = disc_fast
end
let mc_steady_err_pct = err[0]
let mc_steady_cm_mv = cme[0]
let k = 1
while k < 14
  if k lt 4 or k ge 10
    if err[k] > mc_steady_err_pct
      let mc_steady_err_pct = err[k]
    end
    if cme[k] > mc_steady_cm_mv
      let mc_steady_cm_mv = cme[k]
    end
  end
  let k = k + 1
end
let mc_to_lp_err1_pct = err[4]
let mc_to_lp_err2_pct = err[5]
let mc_to_lp_err3_pct = err[6]
let mc_to_lp_cm1_mv = cme[4]
let mc_to_lp_cm2_mv = cme[5]
let mc_to_lp_cm3_mv = cme[6]
let mc_to_fast_err1_pct = err[14]
let mc_to_fast_err2_pct = err[15]
let mc_to_fast_err3_pct = err[16]
let mc_to_fast_cm1_mv = cme[14]
let mc_to_fast_cm2_mv = cme[15]
let mc_to_fast_cm3_mv = cme[16]
print mode_change_samples mc_to_lp_samples mc_to_fast_samples mc_steady_err_pct mc_steady_cm_mv
print mc_to_lp_err1_pct mc_to_lp_err2_pct mc_to_lp_err3_pct mc_to_lp_cm1_mv mc_to_lp_cm2_mv mc_to_lp_cm3_mv
print mc_to_fast_err1_pct mc_to_fast_err2_pct mc_to_fast_err3_pct mc_to_fast_cm1_mv mc_to_fast_cm2_mv mc_to_fast_cm3_mv
.endc
.end
