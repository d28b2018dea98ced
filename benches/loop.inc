* loop.inc: vensettle loop-gain bench, shared by loop_fast.sp and loop_lp.sp (deck sets lpmode).
* The stage held in p2 (amplification), with its DC paths: held_p2.inc. Middlebrook double
* injection at the stage's probe sources (vprp/vprn: 0 V in series at each OTA output, + side on
* voutp; iprp/iprn: 0 A into the OTA side oop/oon), set from the control block with alter:
* differential (opposite sign on the two sides) and common mode (same sign), one voltage and one
* current run each.
*   A = OTA side (oop), B = load side (voutp); return ratio T (positive for negative feedback):
*   Tv = -v(A)/v(B) with voltage injection; Ti = -i_o/i_B with current injection of 1 into A,
*   i_B = current from A to B through the probe (= -i(vprp)), i_o = i_B - 1 the OTA's share;
*   T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's combination, exact for a single break).
*   The loop gain with its sign is -T: cm_loop_dc_sign = sign(-Re T_cm) at the lowest frequency
*   (0.01 Hz, below every DC-path corner), -1 for negative feedback. PM = 180 + phase(T) at |T| = 1.

.include held_p2.inc

.save v(outp) v(outn) v(xdut.oop) v(xdut.oon) v(xdut.sp) v(xdut.sn) v(xdut.vcmc) v(xdut.vcmref)
.save i(v.xdut.vprp) i(v.xdut.vprn)

.control
set noaskquit
op
let op_out_cm_v = (v(outp) + v(outn))/2
let op_out_dm_mv = 1000*(v(outp) - v(outn))
let op_in_cm_v = (v(xdut.sp) + v(xdut.sn))/2
let op_vcmc_v = v(xdut.vcmc)
let op_vcmref_v = v(xdut.vcmref)
print op_out_cm_v op_out_dm_mv op_in_cm_v op_vcmc_v op_vcmref_v

* 1: differential, voltage injection
alter @v.xdut.vprp[acmag] = 1
alter @v.xdut.vprn[acmag] = 1
alter @v.xdut.vprn[acphase] = 180
ac dec 20 0.01 10g
let tv = -(v(xdut.oop) - v(xdut.oon))/(v(outp) - v(outn))
set pdv = $curplot
* 2: differential, current injection (1 into each OTA side, opposite signs: 1 differential unit)
alter @v.xdut.vprp[acmag] = 0
alter @v.xdut.vprn[acmag] = 0
alter @v.xdut.vprn[acphase] = 0
alter @i.xdut.iprp[acmag] = 1
alter @i.xdut.iprn[acmag] = 1
alter @i.xdut.iprn[acphase] = 180
ac dec 20 0.01 10g
let ib = -(i(v.xdut.vprp) - i(v.xdut.vprn))/2
let ti = (1 - ib)/ib
set pdi = $curplot
* 3: common mode, voltage injection
alter @i.xdut.iprp[acmag] = 0
alter @i.xdut.iprn[acmag] = 0
alter @i.xdut.iprn[acphase] = 0
alter @v.xdut.vprp[acmag] = 1
alter @v.xdut.vprn[acmag] = 1
ac dec 20 0.01 10g
let tv = -(v(xdut.oop) + v(xdut.oon))/(v(outp) + v(outn))
set pcv = $curplot
* 4: common mode, current injection
alter @v.xdut.vprp[acmag] = 0
alter @v.xdut.vprn[acmag] = 0
alter @i.xdut.iprp[acmag] = 1
alter @i.xdut.iprn[acmag] = 1
ac dec 20 0.01 10g
let ib = -(i(v.xdut.vprp) + i(v.xdut.vprn))/2
let ti = (1 - ib)/ib
let tcm = ({$pcv}.tv*ti - 1)/({$pcv}.tv + ti + 2)
let tdm = ({$pdv}.tv*{$pdi}.ti - 1)/({$pdv}.tv + {$pdi}.ti + 2)
let tdm_mag = mag(tdm)
let tcm_mag = mag(tcm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fc_dm when tdm_mag=1 fall=1
meas ac fc_cm when tcm_mag=1 fall=1
meas ac ph_dm find tdm_ph at=$&fc_dm
meas ac ph_cm find tcm_ph at=$&fc_cm
* the phase at crossover is taken in (-360, 0]: a phase that rose above 0 (seen with the Miller
* capacitors on the wrong side, a positive inner loop) is a negative margin, not one above 180
let phw_dm = ph_dm
while phw_dm > 0
  let phw_dm = phw_dm - 360
end
while phw_dm <= -360
  let phw_dm = phw_dm + 360
end
let phw_cm = ph_cm
while phw_cm > 0
  let phw_cm = phw_cm - 360
end
while phw_cm <= -360
  let phw_cm = phw_cm + 360
end
let pm_dm_deg = 180 + phw_dm
let pm_cm_deg = 180 + phw_cm
let fc_dm_mhz = fc_dm/1e6
let fc_cm_mhz = fc_cm/1e6
let dm_loop_dc_db = db(tdm_mag[0])
let cm_loop_dc_db = db(tcm_mag[0])
let dm_loop_dc_sign = -real(tdm[0])/abs(real(tdm[0]))
let cm_loop_dc_sign = -real(tcm[0])/abs(real(tcm[0]))
print pm_dm_deg fc_dm_mhz pm_cm_deg fc_cm_mhz
print cm_loop_dc_sign dm_loop_dc_sign cm_loop_dc_db dm_loop_dc_db
.endc
