v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=voutp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=voutn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcmref}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vcmc}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {cmfb: passive switched-capacitor CMFB. At DC vcmc = vcmref + (vout_cm - vcm). vcmc drives only OTA gates (about 0.3 pF).} 0 -360 0 0 0.35 0.35 {}
T {Sense caps always across voutp-vcmc and voutn-vcmc; refresh caps take vcm - vcmref in p1 and sit in parallel with the sense caps in p2.} 0 -320 0 0 0.25 0.25 {}
T {Error removed per p2 (outputs held): Cr / (Csense + Cr + Cgate) = 0.25 / (0.5 + 0.25 + 0.3) = 24 %: 300 mV to 5 mV in 15-16 cycles (cmfb_check bench: 0.23-0.25 a cycle, 15-16 cycles over the four corners).} 0 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -180 0 0 {name=CSEP model=cap_mim_m3_1 W=6.976 L=6.976 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -210 0 1 {name=l1 lab=vcmc}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l2 lab=voutp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -180 0 0 {name=CSEN model=cap_mim_m3_1 W=6.976 L=6.976 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l3 lab=vcmc}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l4 lab=voutn}
T {CSEP, CSEN: sense caps, 0.250 pF each (W = L = 11.03 um, ngspice AC check at tt), bottom plate on the output: load of 0.25 pF a side, matched pair drawn as two instances.} 240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -40 0 0 {name=CRP model=cap_mim_m3_1 W=12.08 L=12.08 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l5 lab=rtp}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l6 lab=rbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -40 0 0 {name=CRN model=cap_mim_m3_1 W=12.08 L=12.08 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l7 lab=rtn}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l8 lab=rbn}
T {CRP, CRN: refresh caps, 0.125 pF each (W = L = 7.76 um): half the sense cap, to keep the p2 output load at 0.375 pF a side; bottom plate on the vcm / vout side, top plate on the vcmref / vcmc side, so vcmc sees no bottom-plate parasitic.} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNP1BP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=rbp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l10 lab=vcm}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 200 0 0 {name=MPP1BP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 230 0 1 {name=l13 lab=rbp}
C {devices/lab_pin.sym} 180 170 0 1 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 140 200 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 180 200 0 1 {name=l16 lab=vdd}
T {p1: refresh bottom (p) to vcm. N 0.42/0.15 + P 1/0.35: Ron about 26 kohm at 0.9 V ss_cold (P, unit-width DC sweep), with 0.125 pF tau 3 ns in a 125 ns phase. Its injection stays on CRP and is reset each p1.} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNP1TP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=rtp}
C {devices/lab_pin.sym} 20 350 0 1 {name=l18 lab=vcmref}
C {devices/lab_pin.sym} -20 320 0 0 {name=l19 lab=p1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 320 0 0 {name=MPP1TP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 350 0 1 {name=l21 lab=rtp}
C {devices/lab_pin.sym} 180 290 0 1 {name=l22 lab=vcmref}
C {devices/lab_pin.sym} 140 320 0 0 {name=l23 lab=p1b}
C {devices/lab_pin.sym} 180 320 0 1 {name=l24 lab=vdd}
T {p1: refresh top (p) to vcmref (0.6-0.7 V, N conducts): Ron about 13 kohm at 0.7 V ss_cold (unit-width sweep), tau 2 ns with 0.125 pF.} 300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MNP2BP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 lab=rbp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=voutp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l27 lab=p2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 440 0 0 {name=MPP2BP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 470 0 1 {name=l29 lab=rbp}
C {devices/lab_pin.sym} 180 410 0 1 {name=l30 lab=voutp}
C {devices/lab_pin.sym} 140 440 0 0 {name=l31 lab=p2b}
C {devices/lab_pin.sym} 180 440 0 1 {name=l32 lab=vdd}
T {p2: refresh bottom (p) to voutp (0.5..1.3 V in p2): Ron <= 70 kohm at ss_cold mid-rail (unit-width sweep), tau <= 9 ns; a small switch keeps the load on voutp small.} 300 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=MNP2TP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l33 lab=rtp}
C {devices/lab_pin.sym} 20 590 0 1 {name=l34 lab=vcmc}
C {devices/lab_pin.sym} -20 560 0 0 {name=l35 lab=p2}
C {devices/lab_pin.sym} 20 560 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 560 0 0 {name=MPP2TP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 590 0 1 {name=l37 lab=rtp}
C {devices/lab_pin.sym} 180 530 0 1 {name=l38 lab=vcmc}
C {devices/lab_pin.sym} 140 560 0 0 {name=l39 lab=p2b}
C {devices/lab_pin.sym} 180 560 0 1 {name=l40 lab=vdd}
T {p2: refresh top (p) to vcmc: minimum size, since its channel charge lands on vcmc: hand estimate 0.25 fC, half on 0.8 pF = 0.15 mV a cycle; the cmfb_check bench shows a 0.3-0.9 mV steady offset of vcmc from it.} 300 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 680 0 0 {name=MNP1BN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 1 {name=l41 lab=rbn}
C {devices/lab_pin.sym} 20 710 0 1 {name=l42 lab=vcm}
C {devices/lab_pin.sym} -20 680 0 0 {name=l43 lab=p1}
C {devices/lab_pin.sym} 20 680 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 680 0 0 {name=MPP1BN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 710 0 1 {name=l45 lab=rbn}
C {devices/lab_pin.sym} 180 650 0 1 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 140 680 0 0 {name=l47 lab=p1b}
C {devices/lab_pin.sym} 180 680 0 1 {name=l48 lab=vdd}
T {n side: as P1BP.} 300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNP1TN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l49 lab=rtn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l50 lab=vcmref}
C {devices/lab_pin.sym} -20 800 0 0 {name=l51 lab=p1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 800 0 0 {name=MPP1TN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 830 0 1 {name=l53 lab=rtn}
C {devices/lab_pin.sym} 180 770 0 1 {name=l54 lab=vcmref}
C {devices/lab_pin.sym} 140 800 0 0 {name=l55 lab=p1b}
C {devices/lab_pin.sym} 180 800 0 1 {name=l56 lab=vdd}
T {n side: as P1TP.} 300 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 920 0 0 {name=MNP2BN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 1 {name=l57 lab=rbn}
C {devices/lab_pin.sym} 20 950 0 1 {name=l58 lab=voutn}
C {devices/lab_pin.sym} -20 920 0 0 {name=l59 lab=p2}
C {devices/lab_pin.sym} 20 920 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 920 0 0 {name=MPP2BN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 950 0 1 {name=l61 lab=rbn}
C {devices/lab_pin.sym} 180 890 0 1 {name=l62 lab=voutn}
C {devices/lab_pin.sym} 140 920 0 0 {name=l63 lab=p2b}
C {devices/lab_pin.sym} 180 920 0 1 {name=l64 lab=vdd}
T {n side: as P2BP.} 300 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MNP2TN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 lab=rtn}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l66 lab=vcmc}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l67 lab=p2}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1040 0 0 {name=MPP2TN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1070 0 1 {name=l69 lab=rtn}
C {devices/lab_pin.sym} 180 1010 0 1 {name=l70 lab=vcmc}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l71 lab=p2b}
C {devices/lab_pin.sym} 180 1040 0 1 {name=l72 lab=vdd}
T {n side: as P2TP.} 300 1010 0 0 0.2 0.2 {}
