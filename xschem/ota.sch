v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2500 160 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -2500 200 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 2100 320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 2100 260 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -2500 240 0 0 {name=p5 lab=vcmc}
C {devices/ipin.sym} -2500 280 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -2500 320 0 0 {name=p7 lab=rstb}
C {devices/ipin.sym} -2500 360 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -2500 400 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -2500 440 0 0 {name=p10 lab=vbnc}
C {devices/iopin.sym} -2500 0 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -2500 900 0 1 {name=p12 lab=vss}
T {ota: two-stage Miller OTA, fully differential (vensettle)} -2500 -300 0 0 0.4 0.4 {}
T {Stage 1: LVT PMOS pair, PMOS and NMOS cascodes, NMOS load held by a local CM loop (lower band). Stage 2: LVT NMOS drivers, PMOS loads, tracking transistors on vcmc (SC CMFB, one inversion); plain Miller Cc.} -2500 -250 0 0 0.25 0.25 {}
T {Fast-mode currents (lp = 1 scales every one by 1/8 through vbp). Fingers: PMOS 4/0.5 um = 5 uA from vbp, LVT NMOS 4/0.5 um = 15 uA; matched MOS 4 um wide, nf >= 2 (model bins). inp -> MP1 -> o1a -> MN2A -> outp.} -2500 -220 0 0 0.25 0.25 {}
T {Figures: signoff run of 2026-12-25 (schematic, four corners) unless a bench (signoff sim of 2026-12-25) or an attempt run (doc/failures.md) is named;
(lead): the lead's schematic runs of 2026-12-25 for the common-mode path's resizing (RR-1, RR-2); (op): the ota_dc fixture's operating point on this schematic, 2026-12-25.} -2500 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 100 0 0 {name=MT L=0.5 W=200 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 240 0 0 {name=MP1 L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 240 0 1 {name=MP2 L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 380 0 0 {name=MPC1 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 380 0 1 {name=MPC2 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -540 600 0 0 {name=MNC1 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 1 {name=MNC2 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 780 0 1 {name=MNL1 L=3 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 780 0 0 {name=MNL2 L=3 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -320 1220 0 0 {name=MCT L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1120 1360 0 0 {name=MCA L=0.5 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -840 1360 0 0 {name=MCB L=0.5 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1360 0 1 {name=MCR L=0.5 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 780 0 0 {name=MCD L=3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -840 1540 0 0 {name=MCD2 L=3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1220 0 0 {name=MRP L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1420 0 0 {name=MRNa L=0.5 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1500 0 0 {name=MRNb L=0.5 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1580 0 0 {name=MRNc L=0.5 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1320 0 1 {name=MRF L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1540 0 1 {name=MRQ L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1480 480 0 1 {name=MN2A L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 480 0 0 {name=MN2B L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1860 480 0 0 {name=MTA L=0.5 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 480 0 1 {name=MTB L=0.5 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1480 100 0 1 {name=MLA L=0.5 W=204 nf=51 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 100 0 0 {name=MLB L=0.5 W=204 nf=51 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 390 2 0 {name=CCA model=cap_mim_m3_1 W=42.43 L=42.43 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 390 2 0 {name=CCB model=cap_mim_m3_1 W=42.43 L=42.43 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 480 0 0 {name=MRSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 480 2 0 {name=MRSP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 680 0 0 {name=MCDC L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2000 1350 0 0 {name=RZRD W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1440 0 0 {name=CRRD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1380 3 0 {name=MRI L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -2500 0 1620 0 {lab=vdd}
N -2500 900 1840 900 {lab=vss}
N 0 0 0 70 {lab=vdd}
N 0 130 0 170 {lab=s}
N 0 100 120 100 {lab=vdd}
N 120 100 120 0 {lab=vdd}
C {devices/lab_pin.sym} -40 100 0 0 {name=l1 lab=vbp}
T {MT: tail, 50 source fingers (was 52; see MCT), 229 uA at tt
(op); VSD 0.24 V at ss_cold, 1.62 V (Vdsat 0.12 V) (op).} 140 90 0 0 0.2 0.2 {}
N -520 170 520 170 {lab=s}
C {devices/lab_wire.sym} -260 170 0 0 {name=l2 lab=s}
N -520 170 -520 210 {lab=s}
N -520 240 -400 240 {lab=s}
N -400 240 -400 170 {lab=s}
N 520 170 520 210 {lab=s}
N 520 240 400 240 {lab=s}
N 400 240 400 170 {lab=s}
C {devices/lab_pin.sym} -560 240 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 560 240 0 1 {name=l4 lab=inn}
T {MP1/MP2: input pair, 114 uA each at tt, gm/ID 11 (gm1 1.28 mS) (op); 32 fingers each for a common centroid.
LVT for headroom (VSG 0.51 V tt, 0.72 V ss_cold) (op); bulk on the tail node s (own n-well). GBW = gm1 / (2 pi Cc) = 51 MHz (gm1 1.28 mS, Cc 4.0 pF).} 0 230 0 0 0.2 0.2 {hcenter=true}
N -520 270 -520 350 {lab=d1a}
C {devices/lab_wire.sym} -520 310 0 0 {name=l5 lab=d1a}
N 520 270 520 350 {lab=d1b}
C {devices/lab_wire.sym} 520 310 0 1 {name=l6 lab=d1b}
N -520 380 -400 380 {lab=vdd}
C {devices/lab_pin.sym} -400 380 0 1 {name=l7 lab=vdd}
N 520 380 400 380 {lab=vdd}
C {devices/lab_pin.sym} 400 380 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -560 380 0 0 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} 560 380 0 1 {name=l10 lab=vbpc}
T {MPC1/MPC2: PMOS cascodes, L 1 um, 32 fingers (was L 0.5, 16): gm/gds about doubles at the same Vdsat;
DC gain at ss_hot, +-0.4 V a side, 70.1 -> 78.1 dB with MNC (FR-4). Gate vbpc leaves the pair about 0.25 V VSD.} 0 370 0 0 0.2 0.2 {hcenter=true}
N -520 410 -520 450 {lab=o1a}
N -520 450 -520 480 {lab=o1a}
N -520 480 -520 570 {lab=o1a}
N 520 410 520 480 {lab=o1b}
N 520 480 520 510 {lab=o1b}
N 520 510 520 570 {lab=o1b}
N -520 450 -200 450 {lab=o1a}
N -200 450 200 450 {lab=o1a}
N -200 510 200 510 {lab=o1b}
N 200 510 520 510 {lab=o1b}
N -200 480 -80 480 {lab=vss}
C {devices/lab_pin.sym} -80 480 0 1 {name=l11 lab=vss}
N 200 480 80 480 {lab=vdd}
C {devices/lab_pin.sym} 80 480 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -240 480 0 0 {name=l13 lab=rst}
C {devices/lab_pin.sym} 240 480 0 1 {name=l14 lab=rstb}
T {MRSN/MRSP: first-stage short in p1 (rst = p1): without it the open-loop OTA rails stage 1 in p1
and p2 starts with a recovery. Small, to keep charge injection onto o1 low.} 0 520 0 0 0.2 0.2 {hcenter=true}
N -520 600 -400 600 {lab=vss}
C {devices/lab_pin.sym} -400 600 0 1 {name=l15 lab=vss}
N 520 600 400 600 {lab=vss}
C {devices/lab_pin.sym} 400 600 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -560 600 0 0 {name=l17 lab=vbnc}
C {devices/lab_pin.sym} 560 600 0 1 {name=l18 lab=vbnc}
T {MNC1/MNC2: NMOS cascodes, 114 uA at tt (op), 3.6 uA/um, 8 fingers (was 4): lower VGS, which gave the load MNL
102 mV over saturation at ss_hot (was 41 mV) (FR-4, with the 4/2 um load of the same W/L).} 0 590 0 0 0.2 0.2 {hcenter=true}
N -520 630 -520 750 {lab=xa}
C {devices/lab_wire.sym} -520 690 0 0 {name=l19 lab=xa}
N 520 630 520 750 {lab=xb}
C {devices/lab_wire.sym} 520 690 0 1 {name=l20 lab=xb}
N -520 810 -520 900 {lab=vss}
N -520 780 -640 780 {lab=vss}
N -640 780 -640 900 {lab=vss}
N -480 780 -480 650 {lab=vcmn}
N 520 810 520 900 {lab=vss}
N 520 780 640 780 {lab=vss}
N 640 780 640 900 {lab=vss}
N 480 780 480 650 {lab=vcmn}
N -480 650 -120 650 {lab=vcmn}
N -120 650 0 650 {lab=vcmn}
N 0 650 480 650 {lab=vcmn}
C {devices/lab_wire.sym} 240 650 0 0 {name=l21 lab=vcmn}
N -40 780 -120 780 {lab=vcmn}
N -120 780 -120 650 {lab=vcmn}
N 0 710 0 750 {lab=mcdy}
C {devices/lab_wire.sym} 0 730 0 1 {name=l44 lab=mcdy}
C {devices/lab_pin.sym} -40 680 0 0 {name=l45 lab=vbnc}
N 0 680 80 680 {lab=vss}
C {devices/lab_pin.sym} 80 680 0 1 {name=l46 lab=vss}
N 0 810 0 900 {lab=vss}
N 0 780 120 780 {lab=vss}
N 120 780 120 900 {lab=vss}
T {MNL1/MNL2: NMOS load, 12 fingers of 4/3 um (was 8 of 4/2), 4:1 from MCD: the same W/L (gm, Vdsat,
thermal noise), 2.25 times the area; L as MCD's (an L 4 diode against L 2 loads gave a 30% ratio error) (lead).
Strong inversion in fast mode (gm/ID 6..9; 14..21 lp), so its noise stays below the pair's
(with 1 um it led the noise). LVT: see MCD2.} -660 770 0 1 0.2 0.2 {}
T {MNL2: as MNL1.} 660 770 0 0 0.2 0.2 {}
T {MCD: diode for vcmn through MCDC, 3 fingers of
4/3 um; MNL1/MNL2 mirror it 4:1, to 0.5% at every
corner (7% with no cascode) (lead). LVT: see MCD2.} 140 765 0 0 0.2 0.2 {}
T {MCDC: MCD's cascode, a copy of MNC1/MNC2
(4/0.5 um fingers, gate vbnc, their current a
finger): mcdy sits at xa/xb's voltage (lead).} 130 660 0 0 0.2 0.2 {}
N -520 480 -1300 480 {lab=o1a}
N -1300 480 -1460 480 {lab=o1a}
C {devices/lab_wire.sym} -800 480 0 0 {name=l22 lab=o1a}
N -1300 420 -1300 480 {lab=o1a}
N -1300 360 -1300 340 {lab=outp}
N -1300 340 -1500 340 {lab=outp}
T {CCA/CCB: Cc = 3.6 pF MIM, 42.43 um square, bottom plate on the output. 4.0 pF (tried for the
tracking pair's noise) left a slow tail at the hot skew corners: settle_fast 0.031% at fs, 1.62 V,
125 C against 0.011% with 3.6 pF; the load at L 3 um pays for the noise (noise 336 / 339 uV fast /
low power at ff_cold, 125 C) (lead's schematic runs of 2026-12-26).} -1220 380 0 0 0.2 0.2 {}
N -1500 130 -1500 260 {lab=outp}
N -1500 260 -1500 340 {lab=outp}
N -1500 340 -1500 450 {lab=outp}
N -1500 0 -1500 70 {lab=vdd}
N -1500 100 -1620 100 {lab=vdd}
N -1620 100 -1620 0 {lab=vdd}
C {devices/lab_pin.sym} -1460 100 0 1 {name=l23 lab=vbp}
T {MLA/MLB: PMOS loads, 51 fingers (was 48) = 257 uA at tt = MN2A + MTA (op); Vdsat 0.12..0.16 V,
so saturated at 1.3 V out at 1.62 V (0.32 V across).} -1400 90 0 0 0.2 0.2 {}
N -1500 510 -1500 900 {lab=vss}
N -1840 510 -1840 900 {lab=vss}
N -1500 480 -1620 480 {lab=vss}
N -1620 480 -1620 900 {lab=vss}
N -1840 480 -1720 480 {lab=vss}
N -1720 480 -1720 900 {lab=vss}
N -1840 450 -1840 260 {lab=outp}
N -1840 260 -1500 260 {lab=outp}
C {devices/lab_wire.sym} -1680 260 0 0 {name=l24 lab=outp}
C {devices/lab_pin.sym} -1880 480 0 0 {name=l25 lab=vcmc}
T {MN2A/MN2B: drivers, 8 LVT fingers (was 10), 112 uA at tt (gm2 1.65 mS) (op); LVT keeps o1 near 0.6 V, room for stage 1 at 1.62 V.
Fewer driver and more tracking fingers give the tracking pair range (see MTA). Pole gm2 / CL, zero gm2 / Cc: pm_dm >= 65.1 deg,
pm_cm >= 94 deg, settle_fast <= 0.0043%, ota_dc >= 76.8 dB at the four corners (lead).} -1480 530 0 0 0.2 0.2 {}
T {MTA/MTB: tracking transistors, 9 LVT fingers (was 6), 145 uA at vcmc = vcmref at tt (gm_t 2.05 mS) (op):
54 to 61% of the load at the locked corners (was 29% at ss_cold), gm_t/gm2 1.15 to 1.5 (was 0.42 at ss_cold,
low power), so a first-stage CM error reaches the output CM at most one to one; output CM error under
mismatch (held p2, 100 seeds a case) sd 3.3 to 3.9 mV (RR-1, RR-2) (lead). Their noise: see CCA.} -1850 530 0 1 0.2 0.2 {}
N 520 480 1300 480 {lab=o1b}
N 1300 480 1460 480 {lab=o1b}
C {devices/lab_wire.sym} 800 480 0 0 {name=l26 lab=o1b}
N 1300 420 1300 480 {lab=o1b}
N 1300 360 1300 340 {lab=outn}
N 1300 340 1500 340 {lab=outn}
T {CCB: as CCA.} 1380 380 0 0 0.2 0.2 {}
N 1500 130 1500 260 {lab=outn}
N 1500 260 1500 340 {lab=outn}
N 1500 340 1500 450 {lab=outn}
N 1500 0 1500 70 {lab=vdd}
N 1500 100 1620 100 {lab=vdd}
N 1620 100 1620 0 {lab=vdd}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l27 lab=vbp}
T {MLB: as MLA.} 1400 90 0 1 0.2 0.2 {}
N 1500 510 1500 900 {lab=vss}
N 1840 510 1840 900 {lab=vss}
N 1500 480 1620 480 {lab=vss}
N 1620 480 1620 900 {lab=vss}
N 1840 480 1720 480 {lab=vss}
N 1720 480 1720 900 {lab=vss}
N 1840 450 1840 260 {lab=outn}
N 1500 260 1840 260 {lab=outn}
N 1840 260 2100 260 {lab=outn}
C {devices/lab_pin.sym} 1880 480 0 1 {name=l28 lab=vcmc}
T {MN2B: as MN2A.} 1490 530 0 1 0.2 0.2 {}
T {MTB: as MTA.} 1850 530 0 0 0.2 0.2 {}
T {First-stage CM loop: MCA/MCB sense o1a/o1b against MCR; MCR's current sets vcmn through MCDC and MCD (above), which MNL1/MNL2 mirror.
Driver replica MRP/MRNa..MRNc with follower MRF/MRQ: vr1, the CM target (to MCR through MRI); lead-lag XRZRD/XCRRD at rd. Replica loop ota_rep >= 67.2 deg, first-stage CM loop pm_s1cm >= 55.1 deg (lead).} -1700 1030 0 0 0.25 0.25 {}
N -1700 1120 1460 1120 {lab=vdd}
C {devices/lab_pin.sym} -1700 1120 0 0 {name=l29 lab=vdd}
N -1700 1640 1460 1640 {lab=vss}
C {devices/lab_pin.sym} -1700 1640 0 0 {name=l30 lab=vss}
N -300 1120 -300 1190 {lab=vdd}
N -300 1250 -300 1290 {lab=sc}
N -300 1220 -180 1220 {lab=vdd}
N -180 1220 -180 1120 {lab=vdd}
C {devices/lab_pin.sym} -340 1220 0 0 {name=l31 lab=vbp}
T {MCT: CM-sense tail, 12 fingers (was 13) against MT's 50 (was 52), 59 uA at tt (op): MCR
carries the 29 uA that MCD mirrors 4:1 into the 114 uA load (op). The ratio puts the first
stage's CM within -7..+3 mV of the replica target over the locked corners (o1 CM - vr1,
nominal, held p2), was -5..+8 (lead). VSD 0.30 V at ss_cold, 1.62 V (Vdsat 0.12 V) (op).} -160 1210 0 0 0.2 0.2 {}
N -1100 1290 220 1290 {lab=sc}
C {devices/lab_wire.sym} -560 1290 0 0 {name=l32 lab=sc}
N -1100 1290 -1100 1330 {lab=sc}
N -820 1290 -820 1330 {lab=sc}
N 220 1290 220 1330 {lab=sc}
N -1100 1360 -980 1360 {lab=vdd}
C {devices/lab_pin.sym} -980 1360 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -1140 1360 0 0 {name=l34 lab=o1a}
T {MCA/MCB: sense the first-stage output CM (gates o1a, o1b, in parallel); CM up -> less current here,
more in MCR -> vcmn up -> the load pulls harder -> CM down (one high-impedance node, o1).} -1210 1350 0 1 0.2 0.2 {}
N -820 1360 -700 1360 {lab=vdd}
C {devices/lab_pin.sym} -700 1360 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -860 1360 0 0 {name=l36 lab=o1b}
T {MCB (and MCA, MCR): 24 fingers a side, MCR 48 (six times their area, still LVT, L 0.5): the sense trio's offset
(RR-1's cause, 7.4 mV sd) drops to 1.5 mV, deeper in weak inversion (lead). Bulk on vdd (was sc): the body effect
lifts their sources most at ff, 125 C (else triode), least at ss, -40 C (FR-1).} -640 1350 0 0 0.2 0.2 {}
N 220 1360 100 1360 {lab=vdd}
C {devices/lab_pin.sym} 100 1360 0 0 {name=l37 lab=vdd}
N -1100 1390 -1100 1440 {lab=cd2}
N -1100 1440 -820 1440 {lab=cd2}
C {devices/lab_wire.sym} -960 1440 0 0 {name=l38 lab=cd2}
N -820 1390 -820 1440 {lab=cd2}
N -820 1440 -820 1480 {lab=cd2}
N -820 1480 -820 1510 {lab=cd2}
N -860 1540 -860 1480 {lab=cd2}
N -860 1480 -820 1480 {lab=cd2}
N -820 1570 -820 1640 {lab=vss}
N -820 1540 -700 1540 {lab=vss}
N -700 1540 -700 1640 {lab=vss}
T {MCD2: equal diode on the sense side (both sense branches see the same drain voltage), 3 fingers of 4/3 um as MCD. LVT, as MCD and MNL1/MNL2:
0.1 to 0.15 V lower VGS on vcmn and cd2, sense devices saturated at ff, 125 C (noise_lp 358 -> 316 uV, attempt runs) (FR-1).} -680 1530 0 0 0.2 0.2 {}
N 220 1390 220 1460 {lab=vcmn}
C {devices/lab_pin.sym} 220 1460 0 0 {name=l39 lab=vcmn}
T {MCR: reference, the width of MCA + MCB, gate vr1f. L 0.5 um: 4/1 um sense devices
slowed the local CM loop (output CM drifted 164 mV under mismatch).} 280 1380 0 0 0.2 0.2 {}
N 260 1360 870 1360 {lab=vr1f}
C {devices/lab_wire.sym} 560 1360 0 0 {name=l47 lab=vr1f}
N 930 1360 1100 1360 {lab=vr1}
N 900 1360 900 1320 {lab=vss}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l48 lab=vss}
N 900 1400 900 1430 {lab=vdd}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l49 lab=vdd}
T {MRI: triode nfet_01v8, 0.42/10 um, gate vdd, about 150 kohm from vr1
to vr1f: MCR's larger gate kept off the replica loop's node (ota_rep
margin +7 deg); MCR's gate draws no current, so vr1f = vr1 at DC (lead).} 400 1440 0 0 0.2 0.2 {}
N 1100 1350 1100 1360 {lab=vr1}
N 1100 1360 1100 1420 {lab=vr1}
N 1100 1420 1100 1480 {lab=vr1}
N 1100 1480 1100 1510 {lab=vr1}
N 1100 1420 1260 1420 {lab=vr1}
N 1260 1420 1300 1420 {lab=vr1}
N 1260 1420 1260 1500 {lab=vr1}
N 1260 1500 1260 1580 {lab=vr1}
N 1260 1500 1300 1500 {lab=vr1}
N 1260 1580 1300 1580 {lab=vr1}
C {devices/lab_wire.sym} 1200 1420 0 0 {name=l40 lab=vr1}
N 1100 1290 1100 1120 {lab=vdd}
N 1100 1320 980 1320 {lab=vss}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l41 lab=vss}
T {MRF: follower that closes the replica loop, rd 0.30..0.57 V above vr1 (0.77..1.24 V over corners and modes):
the replica sees nearly the drivers' drain voltage (without it the lp drivers ran 22 % hot).} 1080 1240 0 1 0.2 0.2 {}
N 1340 1250 1340 1290 {lab=rd}
N 1340 1290 1340 1320 {lab=rd}
N 1340 1290 2000 1290 {lab=rd}
N 2000 1290 2000 1320 {lab=rd}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l50 lab=vss}
N 2000 1380 2000 1410 {lab=rdz}
C {devices/lab_wire.sym} 2000 1395 0 1 {name=l51 lab=rdz}
N 2000 1470 2000 1640 {lab=vss}
N 1460 1640 2000 1640 {lab=vss}
T {XRZRD (res_high_po 0.69 x 20 um, about 10 kohm)
and XCRRD (MIM 22 x 22 um, about 1 pF): lead-lag at
rd. The composite MRN's larger gate had cut the
replica loop's margin to 41.8 deg (low power,
ss_cold); with it 67 to 103 deg (lead).} 2060 1340 0 0 0.2 0.2 {}
N 1340 1320 1340 1390 {lab=rd}
N 1340 1320 1140 1320 {lab=rd}
C {devices/lab_wire.sym} 1240 1320 0 0 {name=l42 lab=rd}
N 1140 1540 1140 1480 {lab=vr1}
N 1140 1480 1100 1480 {lab=vr1}
N 1100 1570 1100 1640 {lab=vss}
N 1100 1540 980 1540 {lab=vss}
N 980 1540 980 1640 {lab=vss}
T {MRQ: the follower's small load, 2/8 um.} 960 1530 0 1 0.2 0.2 {}
N 1340 1120 1340 1190 {lab=vdd}
N 1340 1220 1460 1220 {lab=vdd}
N 1460 1220 1460 1120 {lab=vdd}
C {devices/lab_pin.sym} 1300 1220 0 0 {name=l43 lab=vbp}
T {MRP: replica current, 6 fingers = 30 uA into MRNa..MRNc.} 1480 1210 0 0 0.2 0.2 {}
N 1340 1450 1340 1470 {lab=mrn_1}
C {devices/lab_wire.sym} 1340 1460 0 1 {name=l52 lab=mrn_1}
N 1340 1530 1340 1550 {lab=mrn_2}
C {devices/lab_wire.sym} 1340 1540 0 1 {name=l53 lab=mrn_2}
N 1340 1610 1340 1640 {lab=vss}
N 1340 1420 1460 1420 {lab=vss}
N 1340 1500 1460 1500 {lab=vss}
N 1340 1580 1460 1580 {lab=vss}
N 1460 1420 1460 1500 {lab=vss}
N 1460 1500 1460 1580 {lab=vss}
N 1460 1580 1460 1640 {lab=vss}
T {MRNa, MRNb, MRNc: replica of MN2A/B, three LVT units of 7 fingers of 4/0.5 um
in series (rd -> mrn_1 -> mrn_2 -> vss), gates vr1: vr1 is the drivers' gate voltage
at the replica's current. 21 unit fingers, 10.5 times the old MRN's area, in the
drivers' L 0.5 units; 3 x 7, not 3 x 6: a stack of short devices is weaker than one,
and with 7 vr1 is within 2 mV of the single device's at every corner in fast mode (lead).} 1480 1440 0 0 0.2 0.2 {}
