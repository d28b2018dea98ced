* step.inc: the vensettle step bench, shared by step_fast.sp and step_lp.sp.
* The deck sets: tper (period), tp1 (p1 width), tp2 (p2 width), tsmp (sampling instant after the
* 50% point of p2's rising edge), tsmp2 (second sampling instant, 0 = none), nst (start-up cycles,
* even), lpmode (0 fast, 1 low power). Widths and instants are between 50% points.
*
* Timeline: cycle k (k = 0 .. nst+3) starts with p1 rising (50%) at tk = t0 + k*tper, p1 falls at
* tk + tp1 (p1e 1 ns earlier), p2 rises at tk + tp1 + tno, falls tp2 later, the next p1 rises tno
* after that. The input sign of cycle k is (-1)^k, +-0.2 V per side around 0.9 V, changing 5 ns
* after p2 rises (it is held for the whole p1 that samples it). Cycles 0 .. nst-1 are start-up (the
* supply ramp lies in them), nst (+FS) and nst+1 (-FS) are measured at tsmp, nst+2 (+FS) and nst+3
* (-FS) have p2 ten times longer: v_final is taken at 10*tsmp after their p2 rise, so each final
* sample, like each measured one, follows one of the opposite sign.

.param tno = 2.5n     $ non-overlap between 50% points
.param ted = 0.2n     $ phase edges
.param tre = 1u       $ supply ramp: vdd and every bench source from 0
.param t0 = 10n       $ first p1 rising edge
.param tperl = {tp1 + 2*tno + 10*tp2}                  $ period of the long cycles
.param tl0 = {t0 + (nst+2)*tper}                        $ start of the first long cycle
.param tl1 = {tl0 + tperl}
.param tend = {tl1 + tperl}
.param tin = 1n       $ input edges

* the instants the control block measures at
.csparam nst = {nst}
.csparam lpmode = {lpmode}
.csparam t0 = {t0}
.csparam tper = {tper}
.csparam tsoff = {tp1 + tno + tsmp}
.csparam tsoff2 = {tp1 + tno + tsmp2}
.csparam tsmp2 = {tsmp2}
.csparam tfp = {tl0 + tp1 + tno + 10*tsmp}
.csparam tfn = {tl1 + tp1 + tno + 10*tsmp}
.csparam tinp = {tl0 + tp1/2}
.csparam tinn = {tl1 + tp1/2}
.csparam tpw0 = {t0 + (nst-2)*tper}
.csparam tpw1 = {t0 + (nst+2)*tper}
.csparam tend = {tend}
.csparam tmx = {tper/250}

* supply ramp; every other bench source follows it through v(vdd)/vdd
vvdd vdd 0 pwl(0 0 {tre} {vdd})

* unit (0..1) phases: nst+2 regular cycles, then two long ones
vu1a u1a 0 pulse(0 1 {t0-ted/2} {ted} {ted} {tp1-ted} {tper} {nst+2})
vu1b u1b 0 pulse(0 1 {tl0-ted/2} {ted} {ted} {tp1-ted} {tperl} 2)
vuea uea 0 pulse(0 1 {t0-ted/2} {ted} {ted} {tp1-1n-ted} {tper} {nst+2})
vueb ueb 0 pulse(0 1 {tl0-ted/2} {ted} {ted} {tp1-1n-ted} {tperl} 2)
vu2a u2a 0 pulse(0 1 {t0+tp1+tno-ted/2} {ted} {ted} {tp2-ted} {tper} {nst+2})
vu2b u2b 0 pulse(0 1 {tl0+tp1+tno-ted/2} {ted} {ted} {10*tp2-ted} {tperl} 2)
* input sign: +1, then -1 from 5 ns after p2 of cycle 0 rises, alternating, +1 for cycle nst+2,
* -1 from 5 ns after p2 of cycle nst+2 rises
vsga sga 0 pulse(1 -1 {t0+tp1+tno+5n} {tin} {tin} {tper-tin} {2*tper} {(nst+2)/2})
vsgb sgb 0 pwl(0 0 {tl0+tp1+tno+5n} 0 {tl0+tp1+tno+5n+tin} -2)

* phases 0..vdd (they ramp with the supply)
bp1 p1 0 v = v(vdd)*(v(u1a)+v(u1b))
bp1b p1b 0 v = v(vdd)*(1-v(u1a)-v(u1b))
bp1e p1e 0 v = v(vdd)*(v(uea)+v(ueb))
bp1eb p1eb 0 v = v(vdd)*(1-v(uea)-v(ueb))
bp2 p2 0 v = v(vdd)*(v(u2a)+v(u2b))
bp2b p2b 0 v = v(vdd)*(1-v(u2a)-v(u2b))
* input +-0.2 V per side around 0.9 V, vcm 0.9 V, lp, iref (10 uA drawn from vdd)
binp inp 0 v = v(vdd)/{vdd}*(0.9 + 0.2*(v(sga)+v(sgb)))
binn inn 0 v = v(vdd)/{vdd}*(0.9 - 0.2*(v(sga)+v(sgb)))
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
bicm icm 0 v = (v(xdut.sp) + v(xdut.sn))/2
* supply power, iref included (it is drawn from vdd)
bpw pw 0 v = -v(vdd)*i(vvdd)

.save v(vod) v(voc) v(vid) v(dep) v(pw) v(icm) v(xdut.vcmc)
* 0.05% of 0.8 V is 0.4 mV: a tighter relative tolerance than the default 1e-3
.options reltol=1e-4

.control
set noaskquit
tran $&tmx $&tend 0 $&tmx
* measured samples (cycles nst, +FS, and nst+1, -FS) and v_final of each polarity
let tsp = t0 + nst*tper + tsoff
let tsn = t0 + (nst+1)*tper + tsoff
meas tran vsp find v(vod) at=$&tsp
meas tran vsn find v(vod) at=$&tsn
meas tran vfp find v(vod) at=$&tfp
meas tran vfn find v(vod) at=$&tfn
meas tran vinp_s find v(vid) at=$&tinp
meas tran vinn_s find v(vid) at=$&tinn
meas tran cmp find v(voc) at=$&tsp
meas tran cmn find v(voc) at=$&tsn
meas tran dpp find v(dep) at=$&tsp
meas tran dpn find v(dep) at=$&tsn
* p2 voltages at the +FS sampling instant, to check the held-phase benches' operating points
meas tran p2_out_cm_v find v(voc) at=$&tsp
meas tran p2_in_cm_v find v(icm) at=$&tsp
meas tran p2_vcmc_v find v(xdut.vcmc) at=$&tsp
meas tran pwavg avg v(pw) from=$&tpw0 to=$&tpw1
let ep = 100*abs(vsp - vfp)/abs(vfp)
let en = 100*abs(vsn - vfn)/abs(vfn)
let settle_err_pct = ep
if en > ep
  let settle_err_pct = en
end
let gain_signed = (vfp - vfn)/(vinp_s - vinn_s)
let gain_err_pct = 100*abs(gain_signed/2 - 1)
let cm_err_mv = 1000*abs(cmp - 0.9)
if abs(cmn - 0.9) > abs(cmp - 0.9)
  let cm_err_mv = 1000*abs(cmn - 0.9)
end
* signed output CM error, the mean of the two measured samples (the sigma rows take its spread)
let cm_signed_mv = 1000*((cmp + cmn)/2 - 0.9)
let vcmc_departure_mv = 1000*abs(dpp)
if abs(dpn) > abs(dpp)
  let vcmc_departure_mv = 1000*abs(dpn)
end
let offset_mv = 1000*(vfp + vfn)/2
let power_mw = 1000*pwavg
* cycles the output CM took to come within 5 mV of its settled value (the CM at the first
* measured sample), counted from the start of the supply ramp: one past the last start-up cycle
* whose sampling-instant CM was more than 5 mV from it. The plan counts to 5 mV of 0.9 V; the
* static CM error that the passive CMFB leaves (vcmc_departure_mv, up to 20 mV by the plan) would
* then hide the start-up, so it is printed apart.
let kk = 0
let cm_startup_cycles = 0
while kk < nst + 2
  let tk = t0 + kk*tper + tsoff
  meas tran cmstart_probe find v(voc) at=$&tk
  if abs(cmstart_probe - cmp) > 0.005
    let cm_startup_cycles = kk + 1
  end
  let kk = kk + 1
end
* how settled the start-up left the output CM: its largest move over the last two cycles before
* each measured sample (cycle nst against nst-2, nst+1 against nst-1, same polarity), in mV
let tq0 = t0 + (nst-2)*tper + tsoff
let tq1 = t0 + (nst-1)*tper + tsoff
meas tran cmq0 find v(voc) at=$&tq0
meas tran cmq1 find v(voc) at=$&tq1
let cm_drift_mv = 1000*abs(cmp - cmq0)
if abs(cmn - cmq1) > abs(cmp - cmq0)
  let cm_drift_mv = 1000*abs(cmn - cmq1)
end
print settle_err_pct gain_err_pct gain_signed cm_err_mv power_mw
print cm_startup_cycles vcmc_departure_mv offset_mv cm_drift_mv cm_signed_mv
* low-power mode: the stretch row's second instant, against the same v_final
if tsmp2 > 0
  let tsp2 = t0 + nst*tper + tsoff2
  let tsn2 = t0 + (nst+1)*tper + tsoff2
  meas tran vsp2 find v(vod) at=$&tsp2
  meas tran vsn2 find v(vod) at=$&tsn2
  let ep2 = 100*abs(vsp2 - vfp)/abs(vfp)
  let en2 = 100*abs(vsn2 - vfn)/abs(vfn)
  let settle_err_500ns_pct = ep2
  if en2 > ep2
    let settle_err_500ns_pct = en2
  end
  print settle_err_500ns_pct
end
.endc
