* bias_legs: the bias cell alone, in both modes (two copies: xf with lp = 0, xl with lp = vdd)
* Each copy takes 10 uA into iref from vdd and has its own vdd source, so that its supply current
* is read alone. Its outputs see only gates, as in the stage: vbp drives PMOS gates (the OTA's
* current sources), vbnc, vbpc, vicm and vcmref drive gates or switches and caps, which take no DC
* current. The gates are those of the measuring devices below (4 um fingers, fed from their own
* supply vm):
*   ileg_ua       the vbp diode's current, the sum of the legs (a copy of MPD, 2 fingers of 4/0.5,
*                 drain held at vbp): 10 uA fast, 1.25 uA low power (leg 1 alone)
*   ifinger_ua    the current of one 4/0.5 PMOS finger from vbp, drain at 0.9 V (the OTA's sources)
*   ibnc_ua       the vbnc branch's current (a copy of MPC, drain held at vbnc)
*   vcas_mv       the VDS that vbnc leaves under an NMOS cascode (4 fingers of 4/0.5) that carries
*                 the current of 13 vbp fingers, the OTA's ratio (tail 52 fingers, 8-finger
*                 cascode a side): the VDS of the OTA's NMOS load, 120 to 330 mV by design
*   isupply_ua    the cell's own supply current (iref's 10 uA not counted): the vbp diode, MPC,
*                 MPR (3 x the diode), and the two unscaled 2.5 uA branches through RX and RY
*   vbp_v vbpc_v vbnc_v vicm_v vcmref_v   the outputs
* Fast-mode figures are printed plain, low-power ones with lp_ in front, and
*   leg_ratio     lp_ileg_ua / ileg_ua, 1/8 by design (leg 1 of 1+1+2+4).
vsf vddf 0 {vdd}
vsl vddl 0 {vdd}
vm vm 0 {vdd}
vlp lpl 0 {vdd}
vlf lpf 0 0
* reference current, 10 uA by default; signoff's --at iref_val=... or a corner's params sets it
* (signoff repeats its parameters after the deck's text, so its value wins over this default)
.param iref_val = 10u
iif vddf irf {iref_val}
iil vddl irl {iref_val}
xf irf lpf vbpf vbpcf vbncf vicmf vcmreff vddf 0 bias
xl irl lpl vbpl vbpcl vbncl vicml vcmrefl vddl 0 bias
* Measuring devices of each copy (suffix f or l): MPD's copy, drain held at vbp (E: no load);
* MPC's copy, drain held at vbnc; one PMOS finger into 0.9 V; the cascode fixture: 13 vbp fingers
* into 0.9 V, whose current (read in vqm) the cascode's source sinks (F).
.subckt meas vbp vbnc vdd
ed dd 0 vbp 0 1
vd dd ddm 0
xd ddm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 m=2
ec cc 0 vbnc 0 1
vc cc ccm 0
xc ccm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 m=2
vo oo 0 0.9
vf oo ffm 0
xo ffm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4
vq qq 0 0.9
vqm qq qqm 0
xq qqm vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=4 m=13
xn qq vbnc ns 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 m=4
fn ns 0 vqm -1
.ends
xmf vbpf vbncf vm meas
xml vbpl vbncl vm meas
.op
.control
run
let ileg_f = -i(v.xmf.vd) * 1e6
let ifinger_f = -i(v.xmf.vf) * 1e6
let ibnc_f = -i(v.xmf.vc) * 1e6
let vcas_f = v(xmf.ns) * 1e3
let isupply_f = -i(vsf) * 1e6 - 10
let ileg_l = -i(v.xml.vd) * 1e6
let ifinger_l = -i(v.xml.vf) * 1e6
let ibnc_l = -i(v.xml.vc) * 1e6
let vcas_l = v(xml.ns) * 1e3
let isupply_l = -i(vsl) * 1e6 - 10
let leg_ratio = ileg_l / ileg_f
echo ileg_ua = $&ileg_f
echo ifinger_ua = $&ifinger_f
echo ibnc_ua = $&ibnc_f
echo vcas_mv = $&vcas_f
echo isupply_ua = $&isupply_f
echo vbp_v = $&v(vbpf)
echo vbpc_v = $&v(vbpcf)
echo vbnc_v = $&v(vbncf)
echo vicm_v = $&v(vicmf)
echo vcmref_v = $&v(vcmreff)
echo lp_ileg_ua = $&ileg_l
echo lp_ifinger_ua = $&ifinger_l
echo lp_ibnc_ua = $&ibnc_l
echo lp_vcas_mv = $&vcas_l
echo lp_isupply_ua = $&isupply_l
echo lp_vbp_v = $&v(vbpl)
echo lp_vbpc_v = $&v(vbpcl)
echo lp_vbnc_v = $&v(vbncl)
echo lp_vicm_v = $&v(vicml)
echo lp_vcmref_v = $&v(vcmrefl)
echo leg_ratio = $&leg_ratio
.endc
.end
