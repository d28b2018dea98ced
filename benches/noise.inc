* noise.inc: vensettle output noise of one sample, shared by noise_fast.sp and noise_lp.sp (the deck
* sets lpmode). Design review DR-5. Two .noise runs on held phases, DC paths from dcpath.inc:
* 1. held in p1 (p1 = p1e = vdd, p2 = 0): the charge that p1e's opening freezes on each summing
*    node, referred to the output, (Cs v(sp,bp) + Cf v(sp,voutp) + Cin v(sp)) / Cf, differenced
*    between the sides (a noiseless behavioural source forms it), integrated to 100 GHz, far past
*    the switches' corner (about 200 ohm x 3 pF: 0.3 GHz): vn_sampled_uv.
* 2. held in p2 (p2 = vdd, p1 = p1e = 0): the differential output, integrated 1 Hz .. 100 GHz:
*    vn_amp_uv.
* vn_out_uv = sqrt(vn_sampled_uv^2 + vn_amp_uv^2). Temperature is the one signoff gives (the rows
* are judged at 125 C). The default sparse solver is kept: KLU breaks .noise. No .save: a .save
* list leaves .noise with nothing to write.
* Cin: the summing node's capacitance to ground other than Cs and Cf, that is the OTA's input
* capacitance and the wire estimate (10 fF) of the level above, set by the deck (ncin): the input
* device's Cgg at the tt operating point is 0.22 pF fast and 0.15 pF low power (ngspice .op of the
* OTA with its bias), plus the 10 fF wire and about 5 fF of switch junction.
.param ncs = 2p ncf = 1p
.csparam vdd_ = {vdd}

vvdd vdd 0 dc {vdd}
vp1 p1 0 dc {vdd}
vp1b p1b 0 dc 0
vp1e p1e 0 dc {vdd}
vp1eb p1eb 0 dc 0
vp2 p2 0 dc 0
vp2b p2b 0 dc {vdd}
vinp inp 0 dc 0.9 ac 1
vinn inn 0 dc 0.9
vvcm vcm 0 dc 0.9
vlp lp 0 dc {lpmode*vdd}
iiref vdd iref dc 10u

xdut inp inn outp outn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd 0 vensettle
* the SAR's sampling capacitance, 1 pF per side
clp outp 0 1p
cln outn 0 1p

.include dcpath.inc

* summing-node charge / Cf, vsp side minus vsn side (noiseless)
bqd qd 0 v = ({ncs}*(v(xdut.sp)-v(xdut.bp)) + {ncf}*(v(xdut.sp)-v(outp)) + {ncin}*v(xdut.sp)
+ - {ncs}*(v(xdut.sn)-v(xdut.bn)) - {ncf}*(v(xdut.sn)-v(outn)) - {ncin}*v(xdut.sn))/{ncf}

.control
set noaskquit
* 1: held in p1
op
let op_p1_out_cm_v = (v(outp) + v(outn))/2
let op_p1_in_cm_v = (v(xdut.sp) + v(xdut.sn))/2
print op_p1_out_cm_v op_p1_in_cm_v
noise v(qd) vinp dec 20 1 100g
let vn_sampled_uv = 1e6*onoise_total
set pns = $curplot
* 2: held in p2
alter vp1 dc = 0
alter vp1e dc = 0
alter vp1b dc = $&vdd_
alter vp1eb dc = $&vdd_
alter vp2 dc = $&vdd_
alter vp2b dc = 0
op
let op_out_cm_v = (v(outp) + v(outn))/2
let op_out_dm_mv = 1000*(v(outp) - v(outn))
let op_in_cm_v = (v(xdut.sp) + v(xdut.sn))/2
let op_vcmc_v = v(xdut.vcmc)
print op_out_cm_v op_out_dm_mv op_in_cm_v op_vcmc_v
noise v(outp,outn) vinp dec 20 1 100g
let vn_amp_uv = 1e6*onoise_total
let vn_out_uv = sqrt({$pns}.vn_sampled_uv^2 + vn_amp_uv^2)
let vn_sampled_uv = {$pns}.vn_sampled_uv
print vn_sampled_uv vn_amp_uv vn_out_uv
.endc
