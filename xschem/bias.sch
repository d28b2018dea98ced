v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=lp}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=vicm}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=vcmref}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=vss}
T {bias: wide-swing cascode bias with binary-weighted mode legs (vensettle)} -600 -400 0 0 0.35 0.35 {}
T {Bias from a 10 uA bench reference into iref. Binary-weighted legs 1+1+2+4 (x 1.25 uA) feed the PMOS reference diode MPD: 10 uA fast,} -600 -360 0 0 0.25 0.25 {}
T {1.25 uA with lp = 1 (legs 2..4 opened by MS2..MS4); every PMOS source of the OTA (5 uA a 4 um finger) follows vbp, so the whole} -600 -330 0 0 0.25 0.25 {}
T {stage scales by 1/8. Lines: vbp (PMOS sources), vbnc (NMOS cascodes, wide-swing), vcmref (vcmc set point: replica of the second-stage} -600 -300 0 0 0.25 0.25 {}
T {driver with its drain near the output CM), vicm (OTA input CM: vdd - I0 Rx - VSG of an input-pair replica, so the pair source sits} -600 -270 0 0 0.25 0.25 {}
T {about 0.35 V below vdd, mid-window), vbpc (PMOS cascodes: 0.38 V more drop, so the input pair keeps about 0.25 V VSD).} -600 -240 0 0 0.25 0.25 {}
T {vicm and vbpc use un-scaled 2.5 uA sinks (I0): their level shifts are voltages that the mode must not change.} -600 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI0 L=1 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MI0: reference diode, 16 fingers at 10 uA (0.625 uA a finger); every leg and sink mirrors it.} 140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=ML1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l8 lab=vss}
T {ML1: leg 1, 2 fingers = 1.25 uA into MPD, always on (the lp current).} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=ML2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l9 lab=l2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l12 lab=vss}
T {ML2: leg 2, 1.25 uA, through MS2 in fast mode.} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=ML3 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l13 lab=l3}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l16 lab=vss}
T {ML3: leg 3, 2.5 uA, through MS3.} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=ML4 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=l4}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
T {ML4: leg 4, 5 uA, through MS4: legs 1..4 give 10 uA fast.} 140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l22 lab=lpb}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l23 lab=l2}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l24 lab=vss}
T {MS2..MS4: leg switches, on in fast mode (lpb high); 2/0.15 drops under 5 mV at 5 uA.} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=lpb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 lab=l3}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 lab=vss}
T {MS3: leg 3 switch.} 140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MS4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l30 lab=lpb}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l31 lab=l4}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l32 lab=vss}
T {MS4: leg 4 switch.} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 lab=lpb}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 lab=lp}
C {devices/lab_pin.sym} 20 610 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 lab=vdd}
T {MIP/MIN: inverter, lpb = not lp (lp is a static pin, decoded here: no logic block).} 140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l37 lab=lpb}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l38 lab=lp}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l40 lab=vss}
T {MIN: inverter pull-down.} 1540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPD L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l41 lab=vbp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=vdd}
T {MPD: PMOS reference diode, 2 fingers of the OTA source unit: 5 uA a finger fast, 0.625 uA lp.} 140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l45 lab=vbnc}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l48 lab=vdd}
T {MPC: 10 uA into the vbnc stack.} 1540 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MBC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} -20 960 0 0 {name=l50 lab=vbnc}
C {devices/lab_pin.sym} 20 990 0 1 {name=l51 lab=ybc}
C {devices/lab_pin.sym} 20 960 0 1 {name=l52 lab=vss}
T {MBC: cascode replica diode (nfet 0.5 um) over a triode foot: vbnc = VGS + the foot drop, which sets the VDS of the} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MBL1 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l53 lab=ybc}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l54 lab=vbnc}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l55 lab=yb2}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l56 lab=vss}
T {stage-1 NMOS load. MBL1/MBL2: the foot in two pieces; MSB shorts MBL2 in fast mode, so the foot, whose drop falls with} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MBL2 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l57 lab=yb2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l58 lab=vbnc}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l60 lab=vss}
T {the 1/8 current, is twice as long in lp: the load keeps 0.12..0.33 V VDS (above its Vdsat) in both modes at every corner.} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MSB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l61 lab=yb2}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l62 lab=lpb}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l64 lab=vss}
T {MSB: on in fast mode (lpb high), shorts MBL2.} 1540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPR L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l65 lab=rdb}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l68 lab=vdd}
T {MPR: 30 uA = 6 source fingers into the vcmref replica.} 140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1280 0 0 {name=MDR L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l69 lab=rdb}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l70 lab=vcmref}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l72 lab=vss}
T {MDR: replica of the OTA tracking transistors and drivers (LVT, 15 uA a finger): vcmref is their gate voltage at} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=MRFB L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l74 lab=rdb}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l75 lab=vcmref}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l76 lab=vss}
T {nominal current. MRFB: follower that closes the loop with the replica drain rdb near the output CM (0.75..1.2 V),} 140 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1440 0 0 {name=MRQB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l77 lab=vcmref}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l78 lab=vcmref}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l80 lab=vss}
T {as in the OTA replica; MRQB: its small load, 2/8. vcmc then sits within 14 mV of vcmref at every corner (DC harness).} 1540 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MU1 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l81 lab=vicm}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l82 lab=iref}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l84 lab=vss}
T {MU1/MU2: un-scaled 2.5 uA sinks (4 fingers of MI0), the same in both modes.} 140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MU2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l85 lab=vbpc}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l86 lab=iref}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l88 lab=vss}
T {MU2: sink of the vbpc branch.} 1540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=RX W=0.69 L=248 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l90 lab=xn}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l91 lab=vss}
T {RX: res_high_po 0.69 x 300 um, about 141 kohm: I0 Rx = 0.35 V, the tail VSD of the OTA.} 140 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1760 0 0 {name=MA L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l92 lab=vicm}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l93 lab=vicm}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l94 lab=xn}
C {devices/lab_pin.sym} 1420 1760 0 1 {name=l95 lab=xn}
T {MA: input-pair replica (LVT, bulk on source like the pair): vicm = vdd - I0 Rx - VSG.} 1540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=RY W=0.69 L=620 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l97 lab=yn}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l98 lab=vss}
T {RY: res_high_po 0.69 x 620 um, about 292 kohm: 0.38 V more than RX, the pair VSD (0.25 V) and its margin to the lower window edge.} 140 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1920 0 0 {name=MC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1950 0 1 {name=l99 lab=vbpc}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l100 lab=vbpc}
C {devices/lab_pin.sym} 1420 1890 0 1 {name=l101 lab=yn}
C {devices/lab_pin.sym} 1420 1920 0 1 {name=l102 lab=vdd}
T {MC: cascode replica (LVT, bulk on vdd like the cascodes): vbpc puts the cascode sources 0.25 V under the pair source.} 1540 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CDI model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l103 lab=vicm}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l104 lab=vss}
T {CDI: 2 pF MIM on vicm: the summing nodes join it in p1; with 1/gm of MA (about 20 kohm) a 40 ns time constant.} 140 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2080 0 0 {name=CDC model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2050 0 1 {name=l105 lab=vbpc}
C {devices/lab_pin.sym} 1400 2110 0 1 {name=l106 lab=vss}
T {CDC: 2 pF MIM on vbpc, filters the resistor noise.} 1540 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2240 0 0 {name=CDN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2210 0 1 {name=l109 lab=vbnc}
C {devices/lab_pin.sym} 1400 2270 0 1 {name=l110 lab=vss}
T {CDN: 1 pF MIM on vbnc.} 1540 2220 0 0 0.2 0.2 {}
