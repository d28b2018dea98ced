* tracking_split.inc: the tracking transistors' worth, shown (issue 11, part 4). The stage
* switched in the step bench's timing with a deliberate common-mode error of the second stage's
* PMOS loads MLA/MLB: beside each load a current source equal to a share x of that load's own
* measured current (a mirror ratio of 1 + x on both sides alike). Written by
* benches/tracking_split.py, which puts ammeters into a copy of the ota (vam_ldp/n on the loads'
* output terminals, vam_tkp/n on the tracking pair MTA/MTB's, vam_drp/n on the drivers'
* MN2A/MN2B's) and sets tper, tp1, tp2, tsmp (the step deck's own), nst (start-up cycles) and
* nhold (cycles a share is held), lpmode.
*
* Input: both sides at 0.9 V (mid-scale, no differential signal), so the two sides carry the same
* currents and every figure is a common-mode one. Clocks, supply ramp, iref and load as step.inc.
* Shares x, in this order, each held nhold cycles after nst start-up cycles (changed 10 ns into
* the p1 of the first cycle of its hold, a 5 ns ramp): 0, -2, -5, -10, 0 (again: the return),
* +2, +5, +10 %. Each is measured at the sampling instant of its hold's last cycle (p2 rise +
* tsmp); the CM drift over its last two cycles (the last sample against the one two before) is
* printed beside it, to show that it had settled.
* Kirchhoff at each output: I_ld (1 + x) = I_tk + I_dr + I_oth, I_oth the current into the rest
* (Cf, Cc, the CMFB's caps, the SAR's 1 pF, switches, wiring). Against the first x = 0 step, the
* injected x I_ld splits into dI_tk + dI_dr + (dI_oth - dI_ld): the last term is the remainder
* that neither the tracking pair nor the drivers carry, the loads' own output conductance (-dI_ld)
* and the CMFB's and the capacitors' share (dI_oth). benches/tracking_split.py does that
* arithmetic.

.param tno = 2.5n     $ non-overlap between 50% points (step.inc)
.param ted = 0.2n     $ phase edges
.param tre = 1u       $ supply ramp: vdd and every bench source from 0
.param t0 = 10n       $ first p1 rising edge
.param nstep = 8
.param ncyc = {nst + nstep*nhold}
.param tend = {t0 + ncyc*tper}
.param tx = 10n       $ share change, after the p1 rise of the hold's first cycle
.param txr = 5n       $ its ramp
.csparam nst = {nst}
.csparam nhold = {nhold}
.csparam nstep = {nstep}
.csparam t0 = {t0}
.csparam tper = {tper}
.csparam tsoff = {tp1 + tno + tsmp}
.csparam tend = {tend}
.csparam tmx = {tper/250}

* supply ramp; every other bench source follows it through v(vdd)/vdd
vvdd vdd 0 pwl(0 0 {tre} {vdd})
* unit (0..1) phases
vu1 u1 0 pulse(0 1 {t0-ted/2} {ted} {ted} {tp1-ted} {tper} {ncyc})
vue ue 0 pulse(0 1 {t0-ted/2} {ted} {ted} {tp1-1n-ted} {tper} {ncyc})
vu2 u2 0 pulse(0 1 {t0+tp1+tno-ted/2} {ted} {ted} {tp2-ted} {tper} {ncyc})
bp1 p1 0 v = v(vdd)*v(u1)
bp1b p1b 0 v = v(vdd)*(1-v(u1))
bp1e p1e 0 v = v(vdd)*v(ue)
bp1eb p1eb 0 v = v(vdd)*(1-v(ue))
bp2 p2 0 v = v(vdd)*v(u2)
bp2b p2b 0 v = v(vdd)*(1-v(u2))
* inputs at mid-scale, vcm 0.9 V, lp, iref (10 uA drawn from vdd)
binp inp 0 v = v(vdd)/{vdd}*0.9
binn inn 0 v = v(vdd)/{vdd}*0.9
bvcm vcm 0 v = v(vdd)/{vdd}*0.9
blp lp 0 v = {lpmode}*v(vdd)
* reference current, 10 uA by default; signoff's --at iref_val=... or a corner's params sets it
.param iref_val = 10u
biref vdd iref i = {iref_val}*v(vdd)/{vdd}

xdut inp inn outp outn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd 0 vensettle
* the SAR's sampling capacitance, 1 pF per side
clp outp 0 1p
cln outn 0 1p

* the share x (a voltage, 0.01 = 1%), step s from the p1 of cycle nst + s*nhold
.param ts1 = {t0 + (nst + 1*nhold)*tper + tx}
.param ts2 = {t0 + (nst + 2*nhold)*tper + tx}
.param ts3 = {t0 + (nst + 3*nhold)*tper + tx}
.param ts4 = {t0 + (nst + 4*nhold)*tper + tx}
.param ts5 = {t0 + (nst + 5*nhold)*tper + tx}
.param ts6 = {t0 + (nst + 6*nhold)*tper + tx}
.param ts7 = {t0 + (nst + 7*nhold)*tper + tx}
vmmx mmx 0 pwl(0 0 {ts1} 0 {ts1+txr} -0.02 {ts2} -0.02 {ts2+txr} -0.05 {ts3} -0.05 {ts3+txr} -0.10
+ {ts4} -0.10 {ts4+txr} 0 {ts5} 0 {ts5+txr} 0.02 {ts6} 0.02 {ts6+txr} 0.05 {ts7} 0.05
+ {ts7+txr} 0.10)
* the mismatch: x times each load's own current, from vdd into the OTA's output beside it
bmmp vdd xdut.oop i = v(mmx)*i(v.xdut.xota.vam_ldp)
bmmn vdd xdut.oon i = v(mmx)*i(v.xdut.xota.vam_ldn)

bvoc voc 0 v = (v(outp) + v(outn))/2
bdep dep 0 v = v(xdut.vcmc) - v(xdut.vcmref)
.save v(voc) v(dep) v(mmx) v(xdut.vcmc)
.save i(v.xdut.xota.vam_ldp) i(v.xdut.xota.vam_ldn) i(v.xdut.xota.vam_tkp) i(v.xdut.xota.vam_tkn)
.save i(v.xdut.xota.vam_drp) i(v.xdut.xota.vam_drn)
.options reltol=1e-4

.control
set noaskquit
tran $&tmx $&tend 0 $&tmx
* each ammeter's current: loads from the device into the output; tracking pair and drivers from
* the output into the device
let ild = i(v.xdut.xota.vam_ldp) + i(v.xdut.xota.vam_ldn)
let itk = i(v.xdut.xota.vam_tkp) + i(v.xdut.xota.vam_tkn)
let idr = i(v.xdut.xota.vam_drp) + i(v.xdut.xota.vam_drn)
let s = 0
while s < nstep
  let kl = nst + (s+1)*nhold - 1
  let tk = t0 + kl*tper + tsoff
  meas tran m_x find v(mmx) at=$&tk
  meas tran m_cm find v(voc) at=$&tk
  meas tran m_dep find v(dep) at=$&tk
  meas tran m_vcmc find v(xdut.vcmc) at=$&tk
  meas tran m_ild find ild at=$&tk
  meas tran m_itk find itk at=$&tk
  meas tran m_idr find idr at=$&tk
  let tk2 = tk - 2*tper
  meas tran m_cm2 find v(voc) at=$&tk2
  let ts_x = m_x
  let ts_cm_v = m_cm
  let ts_dep_v = m_dep
  let ts_vcmc_v = m_vcmc
  let ts_ild_a = m_ild
  let ts_itk_a = m_itk
  let ts_idr_a = m_idr
  let ts_drift_mv = 1000*abs(m_cm - m_cm2)
  echo step $&s
  print ts_x ts_cm_v ts_dep_v ts_vcmc_v ts_ild_a ts_itk_a ts_idr_a ts_drift_mv
  let s = s + 1
end
.endc
