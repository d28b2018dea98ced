* noise.inc: vensettle output noise of one sample, shared by noise_fast.sp and noise_lp.sp (the deck
* sets lpmode). Design review DR-5 and the first cut's review FR-1. DC paths from dcpath.inc.
*
* vn_out_uv = sqrt(vn_sampled_uv^2 + vn_amp_uv^2), as the specification defines it: sampled kT/C
* plus the amplification phase's integrated .noise.
*
* 1. Sampled part, vn_sampled_uv = sqrt(2 k T (Cs + Cf + Cin)) / Cf, the charge that p1e's opening
*    freezes on each summing node (kT times the node's whole capacitance, each side), referred to
*    the differential output by Cf. The capacitances are measured here, at the corner: held in p1
*    with p1e open (the sampling instant), a differential AC current at 1 MHz into the summing nodes
*    (run A) and then into the outputs (run B) gives the 2 x 2 impedance matrix of the ports
*    (sp - sn, voutp - voutn); its inverse Y has Im(Y11) / w = Cs + Cf + Cin (every capacitance on
*    the summing node, the OTA input, switch junctions and wiring included) and
*    -Im(Y12) / w = Cf (the only element between the two ports). 1 MHz lies far above the DC
*    paths' corners (16 kHz and below) and far below the input switches' (Ron 1.6 kohm x 2 pF:
*    50 MHz); the imaginary parts leave the paths' conductances out.
*    Why not .noise: the kit's MOS thermal-noise model gives an on switch less than 4kT/Ron (one
*    switch on 1 pF at 27 C: 59.8 uV nfet, 56.0 uV pfet, against sqrt(kT/C) = 64.4 uV), so .noise of
*    the held p1 network under-counts the sampled charge. That figure stays printed beside it as a
*    cross-check, vn_sampled_noise_uv: p1 and p1e held closed, (Cs v(sp,bp) + Cf v(sp,voutp) +
*    Cin v(sp)) / Cf differenced between the sides by a noiseless behavioural source, with the
*    capacitances just measured, integrated to 100 GHz (past the switches' corner, 0.3 GHz).
* 2. Amplification part, vn_amp_uv: held in p2, .noise of the differential output, 1 Hz .. 100 GHz.
*
* Temperature is the one signoff gives (the rows are judged at 125 C); a behavioural source reads it
* (temper). The default sparse solver is kept: KLU breaks .noise. No .save: a .save list leaves
* .noise with nothing to write.
.csparam vdd_ = {vdd}
.param finj = 1Meg
.csparam finj = {finj}

vvdd vdd 0 dc {vdd}
vp1 p1 0 dc {vdd}
vp1b p1b 0 dc 0
vp1e p1e 0 dc 0
vp1eb p1eb 0 dc {vdd}
vp2 p2 0 dc 0
vp2b p2b 0 dc {vdd}
vinp inp 0 dc 0.9 ac 1
vinn inn 0 dc 0.9
vvcm vcm 0 dc 0.9
vlp lp 0 dc {lpmode*vdd}
* reference current, 10 uA by default; signoff's --at iref_val=... or a corner's params sets it
* (signoff repeats its parameters after the deck's text, so its value wins over this default)
.param iref_val = 10u
iiref vdd iref dc {iref_val}

xdut inp inn outp outn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd 0 vensettle
* the SAR's sampling capacitance, 1 pF per side
clp outp 0 1p
cln outn 0 1p

.include dcpath.inc

* differential AC current injection for the capacitance measurement (zero except in runs A and B)
iasp 0 xdut.sp dc 0 ac 0
iasn 0 xdut.sn dc 0 ac 0
ibop 0 outp dc 0 ac 0
ibon 0 outn dc 0 ac 0
* the temperature in C, for kT
btmp tdeg 0 v = temper
* summing-node charge / Cf, vsp side minus vsn side (noiseless); ccs, ccf, ccin are set from the
* measured capacitances before the cross-check runs
.param ccs = 2p ccf = 1p ccin = 0.2p
bqd qd 0 v = ({ccs}*(v(xdut.sp)-v(xdut.bp)) + {ccf}*(v(xdut.sp)-v(outp)) + {ccin}*v(xdut.sp)
+ - {ccs}*(v(xdut.sn)-v(xdut.bn)) - {ccf}*(v(xdut.sn)-v(outn)) - {ccin}*v(xdut.sn))/{ccf}

.control
set noaskquit
* 1. held in p1, p1e open: the sampling instant
op
let op_p1_out_cm_v = (v(outp) + v(outn))/2
let op_p1_in_cm_v = (v(xdut.sp) + v(xdut.sn))/2
let temp_c = v(tdeg)
print op_p1_out_cm_v op_p1_in_cm_v temp_c
set pop = $curplot
* run A: +-1 A into the summing nodes; run B: +-1 A into the outputs (differential: 0.5 each way)
alter iasp acmag = 0.5
alter iasn acmag = 0.5
alter iasn acphase = 180
ac lin 1 $&finj $&finj
let z11 = v(xdut.sp) - v(xdut.sn)
let z21 = v(outp) - v(outn)
set pza = $curplot
alter iasp acmag = 0
alter iasn acmag = 0
alter iasn acphase = 0
alter ibop acmag = 0.5
alter ibon acmag = 0.5
alter ibon acphase = 180
ac lin 1 $&finj $&finj
let z12 = v(xdut.sp) - v(xdut.sn)
let z22 = v(outp) - v(outn)
set pzb = $curplot
alter ibop acmag = 0
alter ibon acmag = 0
alter ibon acphase = 0
* with 0.5 A each way, each differential voltage is the half circuit's impedance: Y = Z^-1
let det = {$pza}.z11*z22 - z12*{$pza}.z21
let w = 2*pi*finj
let ctot = imag(z22/det)/w
let cf = imag(z12/det)/w
let ctot_pf = 1e12*ctot
let cf_pf = 1e12*cf
let kb = 1.380649e-23
let tk = {$pop}.temp_c + 273.15
let vn_sampled_uv = 1e6*sqrt(2*kb*tk*ctot)/cf
print ctot_pf cf_pf vn_sampled_uv

* cross-check: .noise of the held p1 network with p1e closed, charge formed with the measured
* capacitances (Cs from the ratio of the two measures is not separable: Cs + Cin is split with
* Cin as the rest of ctot after Cs = 2 Cf, which only moves the weights of the bottom-plate term)
alterparam ccf = $&cf_pf
let csx = 2*cf_pf
let cinx = ctot_pf - 3*cf_pf
alterparam ccs = $&csx
alterparam ccin = $&cinx
reset
alter vp1e dc = $&vdd_
alter vp1eb dc = 0
op
noise v(qd) vinp dec 20 1 100g
let vn_sampled_noise_uv = 1e6*onoise_total
print vn_sampled_noise_uv
set pns = $curplot

* 2. held in p2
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
let vn_sampled_uv = {$pzb}.vn_sampled_uv
let vn_out_uv = sqrt(vn_sampled_uv^2 + vn_amp_uv^2)
print vn_sampled_uv vn_amp_uv vn_out_uv
.endc
