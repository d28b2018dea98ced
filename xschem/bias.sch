v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: wide-swing cascode bias with binary-weighted mode legs (vensettle)} 40 -240 0 0 0.4 0.4 {}
T {From 10 uA into iref: vbp (PMOS sources), vbnc (NMOS cascodes, wide-swing), vbpc (PMOS cascodes), vicm (OTA input CM) and vcmref (vcmc set point).
Legs 1+1+2+4 x 1.25 uA into MPD: 10 uA fast, 1.25 uA with lp = 1 (MS2..MS4 open); every PMOS source of the OTA (5 uA a 4 um finger) follows vbp, so the stage scales by 1/8.
vicm and vbpc hang on un-scaled 2.5 uA sinks: their level shifts are voltages that the mode must not change. Matched MOS: 4 um fingers, nf >= 2, ratios of finger counts.} 40 -180 0 0 0.25 0.25 {}
C {devices/ipin.sym} 40 500 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 40 180 0 0 {name=p2 lab=lp}
C {devices/opin.sym} 6480 200 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 6480 360 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} 6480 240 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} 6480 320 0 0 {name=p6 lab=vicm}
C {devices/opin.sym} 6480 280 0 0 {name=p7 lab=vcmref}
C {devices/iopin.sym} 40 0 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 680 0 1 {name=p9 lab=vss}
N 40 0 5620 0 {}
N 40 680 6060 680 {}
C {sky130_fd_pr/pfet3_01v8.sym} 120 100 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
T {MIP/MIN: inverter, lpb = not lp (lp is a static
pin, decoded here: no logic block)} 250 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 120 260 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MIN: inverter pull-down} 250 250 0 0 0.2 0.2 {}
N 40 180 100 180 {}
N 100 100 100 180 {}
N 100 180 100 260 {}
N 140 130 140 180 {}
N 140 180 140 230 {}
N 140 180 200 180 {}
C {devices/lab_pin.sym} 200 180 0 1 {name=l1 lab=lpb}
N 140 70 140 0 {}
N 140 290 140 330 {}
C {devices/lab_pin.sym} 140 330 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 500 580 0 1 {name=MI0 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MI0: reference diode, 16 fingers at 10 uA
(0.625 uA a finger); every leg and sink mirrors it} 130 560 0 0 0.2 0.2 {}
N 40 500 480 500 {}
N 480 500 480 550 {}
N 480 500 540 500 {}
N 540 500 540 580 {}
N 520 580 540 580 {}
N 540 580 580 580 {}
N 480 610 480 680 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 580 0 0 {name=ML1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {ML1: leg 1, 2 fingers = 1.25 uA into MPD,
always on (the lp current)} 720 560 0 0 0.2 0.2 {}
N 620 610 620 680 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 100 0 0 {name=MPD L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
T {MPD: PMOS reference diode, 2 fingers of the OTA
source unit: 5 uA a finger fast, 0.625 uA lp} 720 80 0 0 0.2 0.2 {}
N 620 70 620 0 {}
N 620 130 620 150 {}
N 620 150 620 190 {}
N 620 190 620 550 {}
N 580 100 580 150 {}
N 580 150 620 150 {}
N 620 190 2240 190 {}
C {devices/lab_wire.sym} 820 190 0 0 {name=l3 lab=vbp}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 420 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MS2: leg 2 switch,
on in fast mode (lpb high)} 1160 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l4 lab=lpb}
N 1060 390 1060 190 {}
N 1060 450 1060 550 {}
C {devices/lab_wire.sym} 1060 500 0 1 {name=l5 lab=l2}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 580 0 0 {name=ML2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {ML2: leg 2, 1.25 uA, through MS2
in fast mode} 1160 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l6 lab=iref}
N 1060 610 1060 680 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 420 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MS3: leg 3 switch} 1580 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l7 lab=lpb}
N 1480 390 1480 190 {}
N 1480 450 1480 550 {}
C {devices/lab_wire.sym} 1480 500 0 1 {name=l8 lab=l3}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 580 0 0 {name=ML3 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {ML3: leg 3, 2.5 uA, through MS3} 1580 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 580 0 0 {name=l9 lab=iref}
N 1480 610 1480 680 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 420 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MS4: leg 4 switch; 2/0.15 drops
under 5 mV at 5 uA} 2000 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l10 lab=lpb}
N 1900 390 1900 190 {}
N 1900 450 1900 550 {}
C {devices/lab_wire.sym} 1900 500 0 1 {name=l11 lab=l4}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 580 0 0 {name=ML4 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {ML4: leg 4, 5 uA, through MS4:
legs 1..4 give 10 uA fast} 2000 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 580 0 0 {name=l12 lab=iref}
N 1900 610 1900 680 {}
N 2240 190 2240 100 {}
N 2240 100 2300 100 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 100 0 0 {name=MPC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
T {MPC: 10 uA into the vbnc stack} 2440 80 0 0 0.2 0.2 {}
N 2340 70 2340 0 {}
N 2340 130 2340 160 {}
N 2340 160 2340 200 {}
N 2340 200 2340 230 {}
N 2340 160 3180 160 {}
C {devices/lab_wire.sym} 2600 160 0 0 {name=l13 lab=vbnc}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 260 0 0 {name=MBC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MBC: cascode replica diode (nfet 0.5 um) on a triode foot:
vbnc = VGS + foot drop, which sets the stage-1 NMOS load's VDS} 2440 240 0 0 0.2 0.2 {}
N 2300 200 2340 200 {}
N 2300 200 2300 260 {}
N 2300 260 2300 420 {}
N 2300 420 2300 580 {}
N 2340 290 2340 390 {}
C {devices/lab_wire.sym} 2340 340 0 1 {name=l14 lab=ybc}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 420 0 0 {name=MBL1 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MBL1/MBL2: the foot in two pieces; its drop falls with
the 1/8 current, so in lp (MSB off) it is twice as long} 2440 400 0 0 0.2 0.2 {}
N 2340 450 2340 500 {}
N 2340 500 2340 550 {}
N 2340 500 2860 500 {}
C {devices/lab_wire.sym} 2420 500 0 0 {name=l15 lab=yb2}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 580 0 0 {name=MBL2 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MBL2: the stage-1 NMOS load keeps 0.12..0.33 V VDS
(above its Vdsat) in both modes at every corner} 2440 560 0 0 0.2 0.2 {}
N 2340 610 2340 680 {}
N 2860 500 2860 550 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 580 0 0 {name=MSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MSB: on in fast mode (lpb high),
shorts MBL2} 2960 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 580 0 0 {name=l16 lab=lpb}
N 2860 610 2860 680 {}
N 3180 160 3180 390 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 420 0 0 {name=CDN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {CDN: 1 pF MIM on vbnc} 3290 400 0 0 0.2 0.2 {}
N 3180 450 3180 680 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3500 100 0 0 {name=MPR L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X body=vdd}
T {MPR: 30 uA = 6 source fingers into
the vcmref replica} 3620 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l17 lab=vbp}
N 3520 70 3520 0 {}
N 3520 130 3520 260 {}
N 3520 260 3520 390 {}
N 3520 260 3800 260 {}
N 3800 260 4280 260 {}
N 3800 260 3800 280 {}
C {devices/lab_pin.sym} 3780 310 0 0 {name=l30 lab=vss}
N 3800 340 3800 370 {}
C {devices/lab_wire.sym} 3800 355 0 1 {name=l31 lab=rdbz}
N 3800 430 3800 450 {}
C {devices/lab_pin.sym} 3800 450 0 0 {name=l32 lab=vss}
T {XRZRDB (res_high_po 0.69 x 20 um, about 10 kohm) and XCRRDB
(MIM 22 x 22 um, about 1 pF): lead-lag at rdb, as at the OTA's rd.
The replica loop had 48 deg with the composite MDR; with the
network bias_rep >= 69.8 deg (lead).} 3840 295 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4000 260 0 0 {name=l18 lab=rdb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3540 420 0 1 {name=MDRa L=0.5 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3540 500 0 1 {name=MDRb L=0.5 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3540 580 0 1 {name=MDRc L=0.5 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {MDRa, MDRb, MDRc: replica of the OTA's drivers and tracking transistors, as MRNa..MRNc in the OTA:
three LVT units of 7 fingers of 4/0.5 um in series (rdb -> mdr_1 -> mdr_2 -> vss), gates vcmref:
vcmref is their gate voltage at the replica's 30 uA. vcmref's own mismatch reaches the output CM
one to one, so the replica has the OTA replica's area: 21 unit fingers, 10.5 times the old MDR's (lead).} 3620 465 0 0 0.2 0.2 {}
N 3520 450 3520 470 {}
C {devices/lab_wire.sym} 3520 460 0 1 {name=l28 lab=mdr_1}
N 3520 530 3520 550 {}
C {devices/lab_wire.sym} 3520 540 0 1 {name=l29 lab=mdr_2}
N 3520 610 3520 680 {}
N 3560 420 3600 420 {}
N 3600 420 3600 500 {}
N 3600 500 3600 580 {}
N 3560 500 3600 500 {}
N 3560 580 3600 580 {}
N 3600 580 4280 580 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4300 260 0 0 {name=MRFB L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {MRFB: follower that holds the replica drain rdb near the
output CM (0.75..1.2 V), as in the OTA replica} 4420 240 0 0 0.2 0.2 {}
N 4320 230 4320 0 {}
N 4320 290 4320 520 {}
N 4320 520 4320 550 {}
C {devices/lab_wire.sym} 4320 340 0 1 {name=l19 lab=vcmref}
T {CDR (1 pF on vcmref) removed: replica follower loop 37 to 47 deg with it,
72 to 80 deg without, like its twin in the OTA (FR-3, bench inner_loops)} 4360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4300 580 0 0 {name=MRQB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
T {MRQB: MRFB's small load, 2/8; vcmc sits
within 14 mV of vcmref at every corner (DC harness)} 4420 560 0 0 0.2 0.2 {}
N 4280 580 4280 520 {}
N 4280 520 4320 520 {}
N 4320 610 4320 680 {}
C {sky130_fd_pr/res_high_po.sym} 4820 100 0 0 {name=RX W=0.69 L=248 model=res_high_po spiceprefix=X mult=1}
T {RX: 0.69 x 248 um, about 117 kohm, I0 Rx 0.29 V (300 um before): vicm 60 mV
higher, 90 mV from the input pair's window edge at ss_cold} 4930 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4800 100 0 0 {name=l20 lab=vss}
N 4820 70 4820 0 {}
N 4820 130 4820 230 {}
C {devices/lab_wire.sym} 4820 180 0 1 {name=l21 lab=xn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4800 260 0 0 {name=MA L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=xn}
T {MA: input-pair replica (LVT, bulk on source like the
pair): vicm = vdd - I0 Rx - VSG} 4920 240 0 0 0.2 0.2 {}
N 4780 260 4780 320 {}
N 4780 320 4820 320 {}
N 4820 290 4820 320 {}
N 4820 320 4820 360 {}
N 4820 360 4820 550 {}
C {devices/lab_wire.sym} 4820 470 0 1 {name=l22 lab=vicm}
N 4820 360 5180 360 {}
N 5180 360 5180 390 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5180 420 0 0 {name=CDI model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {CDI: 2 pF MIM on vicm; the summing nodes join it in p1:
with 1/gm of MA (about 20 kohm) a 40 ns time constant} 5290 400 0 0 0.2 0.2 {}
N 5180 450 5180 680 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4800 580 0 0 {name=MU1 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
T {MU1: un-scaled 2.5 uA sink (4 fingers of
MI0), the same in both modes} 4920 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4780 580 0 0 {name=l23 lab=iref}
N 4820 610 4820 680 {}
C {sky130_fd_pr/res_high_po.sym} 5620 100 0 0 {name=RY W=0.69 L=620 model=res_high_po spiceprefix=X mult=1}
T {RY: 0.69 x 620 um, about 292 kohm: 0.44 V more drop than RX, which sets
the pair VSD (0.25 V) and its margin to the lower window edge} 5730 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5600 100 0 0 {name=l24 lab=vss}
N 5620 70 5620 0 {}
N 5620 130 5620 230 {}
C {devices/lab_wire.sym} 5620 180 0 1 {name=l25 lab=yn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5600 260 0 0 {name=MC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
T {MC: cascode replica (LVT, bulk on vdd like the cascodes):
vbpc puts the cascode sources 0.25 V under the pair source} 5720 240 0 0 0.2 0.2 {}
N 5580 260 5580 320 {}
N 5580 320 5620 320 {}
N 5620 290 5620 320 {}
N 5620 320 5620 360 {}
N 5620 360 5620 550 {}
C {devices/lab_wire.sym} 5620 470 0 1 {name=l26 lab=vbpc}
N 5620 360 6060 360 {}
N 6060 360 6060 390 {}
N 6060 360 6480 360 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6060 420 0 0 {name=CDC model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {CDC: 2 pF MIM on vbpc, filters the resistor noise} 6170 400 0 0 0.2 0.2 {}
N 6060 450 6060 680 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5600 580 0 0 {name=MU2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X body=vss}
C {sky130_fd_pr/res_high_po.sym} 3800 310 0 0 {name=RZRDB W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 400 0 0 {name=CRRDB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {MU2: un-scaled 2.5 uA sink; its 0.15 V keeps it
saturated (weak inversion, Vdsat 43 mV): vbpc not raised} 5720 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5580 580 0 0 {name=l27 lab=iref}
N 5620 610 5620 680 {}
