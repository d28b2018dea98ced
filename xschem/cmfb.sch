v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 140 0 0 {name=CSEP model=cap_mim_m3_1 W=6.976 L=6.976 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 140 0 0 {name=CSEN model=cap_mim_m3_1 W=6.976 L=6.976 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1450 140 0 0 {name=CRP model=cap_mim_m3_1 W=12.08 L=12.08 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 140 0 0 {name=CRN model=cap_mim_m3_1 W=12.08 L=12.08 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1900 320 1 1 {name=MNP1BP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1900 240 3 1 {name=MPP1BP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1900 40 1 1 {name=MNP1TP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1900 -40 3 1 {name=MPP1TP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -800 320 3 0 {name=MNP2BP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -800 240 1 0 {name=MPP2BP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -800 40 3 0 {name=MNP2TP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -800 -40 1 0 {name=MPP2TP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 320 3 0 {name=MNP1BN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1900 240 1 0 {name=MPP1BN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1900 40 3 0 {name=MNP1TN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1900 -40 1 0 {name=MPP1TN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 320 1 1 {name=MNP2BN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 240 3 1 {name=MPP2BN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 40 1 1 {name=MNP2TN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -40 3 1 {name=MPP2TN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd hide_texts=true}
T {cmfb: passive switched-capacitor CMFB of the OTA outputs (vensettle); sheet written by xschem/cmfb_sheet.py} -2400 -520 0 0 0.4 0.4 {}
T {At DC vcmc = vcmref + (vout_cm - vcm); vcmc drives only OTA gates (about 0.3 pF). Sense caps CSE always across vout-vcmc; refresh caps CR take
vcm - vcmref in p1 and sit across the sense caps in p2. Outputs held, one p2 removes 2CR / (2CSE + 2CR + 0.3 pF) = 0.55 of an error: 300 mV to 5 mV
in 6 cycles (cmfb_check on the schematic at tt, ss_cold, ss_hot, ff_cold: 0.52-0.55 a cycle). Switches: W / L in um, all LVT (PMOS L 0.35: the shortest pfet_01v8_lvt); NMOS bodies on vss, PMOS on vdd.} -2400 -460 0 0 0.25 0.25 {}
T {MPP1TP, MNP1TP: p1, CRP's top plate to vcmref (0.6-0.7 V, where the N conducts): Ron about
13 kohm at 0.7 V, ss_cold (unit-width sweep); tau 3.9 ns with 0.3 pF (hand) in a 125 ns phase} -2150 -150 0 0 0.2 0.2 {}
T {MPP2TP, MNP2TP: p2, CRP's top plate to vcmc. Minimum size, since its channel charge lands on
vcmc: hand estimate 0.25 fC, half on 0.5 pF = 0.25 mV; cmfb_check: vcmc 0.14-0.83 mV off its target} -1050 -150 0 0 0.2 0.2 {}
T {MPP1BP, MNP1BP: p1, CRP's bottom plate to vcm (0.9 V): Ron about 26 kohm at ss_cold (P, unit-width
DC sweep), tau 7.8 ns with 0.3 pF (hand) in a 125 ns phase; its injection stays on CRP, reset each p1} -2150 400 0 0 0.2 0.2 {}
T {MPP2BP, MNP2BP: p2, CRP's bottom plate to voutp (0.5..1.3 V): Ron <= 70 kohm at ss_cold mid-rail
(unit-width sweep), tau <= 21 ns with 0.3 pF (hand); a small switch keeps the load on voutp small} -1050 400 0 0 0.2 0.2 {}
T {MPP1TN, MNP1TN: as MPP1TP, MNP1TP (p1, CRN's top plate to vcmref)} 1650 -150 0 0 0.2 0.2 {}
T {MPP2TN, MNP2TN: as MPP2TP, MNP2TP (p2, CRN's top plate to vcmc)} 550 -150 0 0 0.2 0.2 {}
T {MPP1BN, MNP1BN: as MPP1BP, MNP1BP (p1, CRN's bottom plate to vcm)} 1650 400 0 0 0.2 0.2 {}
T {MPP2BN, MNP2BN: as MPP2BP, MNP2BP (p2, CRN's bottom plate to voutn)} 550 400 0 0 0.2 0.2 {}
T {CRP: refresh, 0.3 pF (12.08 um; was 0.125 pF): a change of lp costs no
sample (FR-2); top plate on the vcmc side: vcmc sees no bottom-plate parasitic} -1330 120 0 0 0.2 0.2 {}
T {CRN: as CRP} 1570 130 0 0 0.2 0.2 {}
T {CSEP: sense, 0.1 pF (6.976 um; was 0.25 pF), bottom plate on voutp;
against CRP a cycle leaves a quarter of a CM step (was two thirds; FR-2)} -260 100 0 1 0.2 0.2 {}
T {CSEN: as CSEP} 270 130 0 0 0.2 0.2 {}
N -1930 -20 -1930 20 {}
N -1870 -20 -1870 20 {}
C {devices/lab_pin.sym} -1900 -60 0 0 {name=l1 lab=p1b}
C {devices/lab_pin.sym} -1900 60 0 0 {name=l2 lab=p1}
T {MPP1TP 0.42 / 0.35} -1890 -80 0 0 0.2 0.2 {}
T {MNP1TP 0.42 / 0.15} -1890 60 0 0 0.2 0.2 {}
N -1930 260 -1930 300 {}
N -1870 260 -1870 300 {}
C {devices/lab_pin.sym} -1900 220 0 0 {name=l3 lab=p1b}
C {devices/lab_pin.sym} -1900 340 0 0 {name=l4 lab=p1}
T {MPP1BP 1 / 0.35} -1890 200 0 0 0.2 0.2 {}
T {MNP1BP 0.42 / 0.15} -1890 340 0 0 0.2 0.2 {}
N -830 -20 -830 20 {}
N -770 -20 -770 20 {}
C {devices/lab_pin.sym} -800 -60 0 0 {name=l5 lab=p2b}
C {devices/lab_pin.sym} -800 60 0 0 {name=l6 lab=p2}
T {MPP2TP 0.42 / 0.35} -790 -80 0 0 0.2 0.2 {}
T {MNP2TP 0.42 / 0.15} -790 60 0 0 0.2 0.2 {}
N -830 260 -830 300 {}
N -770 260 -770 300 {}
C {devices/lab_pin.sym} -800 220 0 0 {name=l7 lab=p2b}
C {devices/lab_pin.sym} -800 340 0 0 {name=l8 lab=p2}
T {MPP2BP 1 / 0.35} -790 200 0 0 0.2 0.2 {}
T {MNP2BP 0.42 / 0.15} -790 340 0 0 0.2 0.2 {}
N -1870 0 -830 0 {}
N -1870 280 -830 280 {}
N -1450 0 -1450 110 {}
N -1450 170 -1450 280 {}
C {devices/lab_wire.sym} -1660 0 0 0 {name=l9 lab=rtp}
C {devices/lab_wire.sym} -1660 280 0 0 {name=l10 lab=rbp}
N -770 0 -150 0 {}
N -770 280 -150 280 {}
N -150 0 -150 110 {}
N -150 170 -150 280 {}
N -2400 0 -1930 0 {}
N -2400 280 -1930 280 {}
N 1870 -20 1870 20 {}
N 1930 -20 1930 20 {}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=l11 lab=p1b}
C {devices/lab_pin.sym} 1900 60 0 1 {name=l12 lab=p1}
T {MPP1TN 0.42 / 0.35} 1890 -80 0 1 0.2 0.2 {}
T {MNP1TN 0.42 / 0.15} 1890 60 0 1 0.2 0.2 {}
N 1870 260 1870 300 {}
N 1930 260 1930 300 {}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l13 lab=p1b}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l14 lab=p1}
T {MPP1BN 1 / 0.35} 1890 200 0 1 0.2 0.2 {}
T {MNP1BN 0.42 / 0.15} 1890 340 0 1 0.2 0.2 {}
N 770 -20 770 20 {}
N 830 -20 830 20 {}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l15 lab=p2b}
C {devices/lab_pin.sym} 800 60 0 1 {name=l16 lab=p2}
T {MPP2TN 0.42 / 0.35} 790 -80 0 1 0.2 0.2 {}
T {MNP2TN 0.42 / 0.15} 790 60 0 1 0.2 0.2 {}
N 770 260 770 300 {}
N 830 260 830 300 {}
C {devices/lab_pin.sym} 800 220 0 1 {name=l17 lab=p2b}
C {devices/lab_pin.sym} 800 340 0 1 {name=l18 lab=p2}
T {MPP2BN 1 / 0.35} 790 200 0 1 0.2 0.2 {}
T {MNP2BN 0.42 / 0.15} 790 340 0 1 0.2 0.2 {}
N 1870 0 830 0 {}
N 1870 280 830 280 {}
N 1450 0 1450 110 {}
N 1450 170 1450 280 {}
C {devices/lab_wire.sym} 1660 0 0 0 {name=l19 lab=rtn}
C {devices/lab_wire.sym} 1660 280 0 0 {name=l20 lab=rbn}
N 770 0 150 0 {}
N 770 280 150 280 {}
N 150 0 150 110 {}
N 150 170 150 280 {}
N 1930 0 2000 0 {}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l21 lab=vcmref}
N 1930 280 2000 280 {}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l22 lab=vcm}
N -150 0 150 0 {}
N 0 0 0 -240 {}
N 0 -240 2400 -240 {}
N -150 280 -150 520 {}
N -150 520 -2400 520 {}
N 150 280 150 560 {}
N 150 560 -2400 560 {}
N -2400 80 -2320 80 {}
C {devices/lab_pin.sym} -2320 80 0 1 {name=l23 lab=p1}
N -2400 120 -2320 120 {}
C {devices/lab_pin.sym} -2320 120 0 1 {name=l24 lab=p1b}
N -2400 160 -2320 160 {}
C {devices/lab_pin.sym} -2320 160 0 1 {name=l25 lab=p2}
N -2400 200 -2320 200 {}
C {devices/lab_pin.sym} -2320 200 0 1 {name=l26 lab=p2b}
C {devices/iopin.sym} -2400 520 0 1 {name=p1 lab=voutp}
C {devices/iopin.sym} -2400 560 0 1 {name=p2 lab=voutn}
C {devices/iopin.sym} -2400 280 0 1 {name=p3 lab=vcm}
C {devices/iopin.sym} -2400 0 0 1 {name=p4 lab=vcmref}
C {devices/iopin.sym} 2400 -240 0 0 {name=p5 lab=vcmc}
C {devices/ipin.sym} -2400 80 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -2400 120 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -2400 160 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -2400 200 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -2400 -300 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -2400 640 0 1 {name=p11 lab=vss}
