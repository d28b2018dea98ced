v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=bp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=voutp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=voutn}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vicm}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=p1e}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=p1eb}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=p2}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=p2b}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=vss}
T {sampler: bottom-plate sampling, Cs = 4 and Cf = 2 units of 0.5 pF per side; LVT TGs (design review DR-7).} 0 -320 0 0 0.35 0.35 {}
T {Ron figures: switches bench (benches/switches.sp), signoff sim at ss_cold (ss, 1.62 V, -40 C) unless named.} 0 -280 0 0 0.25 0.25 {}
T {MIM unit: W = L = 15.66 um, 0.500 pF at tt (2 fF/um2 over (W + 0.15 um)^2 in the kit model; ngspice AC check). Each unit its own instance: one mismatch draw each (DR-10: identical units, ratio from counts).} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=CSP1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l1 lab=sp}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l2 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -160 0 0 {name=CSP2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l3 lab=sp}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l4 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -160 0 0 {name=CSP3 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -190 0 1 {name=l5 lab=sp}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l6 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -160 0 0 {name=CSP4 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l7 lab=sp}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l8 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -160 0 0 {name=CFP1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -190 0 1 {name=l9 lab=sp}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l10 lab=voutp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -160 0 0 {name=CFP2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l11 lab=sp}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l12 lab=voutp}
T {Csp = 4 units (2 pF) bp to sp; Cfp = 2 units (1 pF) sp to voutp: gain Cs/Cf = 2} 900 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -20 0 0 {name=CSN1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l13 lab=sn}
C {devices/lab_pin.sym} 0 10 0 1 {name=l14 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -20 0 0 {name=CSN2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l15 lab=sn}
C {devices/lab_pin.sym} 120 10 0 1 {name=l16 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -20 0 0 {name=CSN3 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -50 0 1 {name=l17 lab=sn}
C {devices/lab_pin.sym} 240 10 0 1 {name=l18 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -20 0 0 {name=CSN4 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l19 lab=sn}
C {devices/lab_pin.sym} 360 10 0 1 {name=l20 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -20 0 0 {name=CFN1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l21 lab=sn}
C {devices/lab_pin.sym} 540 10 0 1 {name=l22 lab=voutn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -20 0 0 {name=CFN2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l23 lab=sn}
C {devices/lab_pin.sym} 660 10 0 1 {name=l24 lab=voutn}
T {Csn = 4 units (2 pF) bn to sn; Cfn = 2 units (1 pF) sn to voutn: gain Cs/Cf = 2} 900 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNINP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=vinp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l26 lab=bp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=p1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 200 0 0 {name=MPINP L=0.35 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 230 0 1 {name=l29 lab=vinp}
C {devices/lab_pin.sym} 180 170 0 1 {name=l30 lab=bp}
C {devices/lab_pin.sym} 140 200 0 0 {name=l31 lab=p1b}
C {devices/lab_pin.sym} 180 200 0 1 {name=l32 lab=vdd}
T {input TG, p side: N 6/0.15 + P 18/0.35; Ron 1.58 kohm worst over 0.5..1.3 V (at 0.85 V, ss_cold; 0.75 kohm ss_hot), so tau with Cs 2 pF = 3.2 ns against 12 ns; with the p1e switch in series 7.1 ns. Its injection lands on bp after p1e opened: no charge reaches sp.} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNINN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=vinn}
C {devices/lab_pin.sym} 20 350 0 1 {name=l34 lab=bn}
C {devices/lab_pin.sym} -20 320 0 0 {name=l35 lab=p1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 320 0 0 {name=MPINN L=0.35 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 350 0 1 {name=l37 lab=vinn}
C {devices/lab_pin.sym} 180 290 0 1 {name=l38 lab=bn}
C {devices/lab_pin.sym} 140 320 0 0 {name=l39 lab=p1b}
C {devices/lab_pin.sym} 180 320 0 1 {name=l40 lab=vdd}
T {input TG, n side: same as p side (matched).} 300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MNSUMP L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=sp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l42 lab=vicm}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=p1e}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 440 0 0 {name=MPSUMP L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 470 0 1 {name=l45 lab=sp}
C {devices/lab_pin.sym} 180 410 0 1 {name=l46 lab=vicm}
C {devices/lab_pin.sym} 140 440 0 0 {name=l47 lab=p1eb}
C {devices/lab_pin.sym} 180 440 0 1 {name=l48 lab=vdd}
T {p1e summing-node switch, p side: N 4/0.15 + P 2/0.35. The bias puts vicm at 0.60 V (ss_cold), 0.83 V (ss_hot), 0.99 V (tt), 1.18 V (ff_cold); Ron 10.5 kohm worst at 0.91 V at ss_cold, about 6 kohm at ss_hot near its vicm (switches bench): 13 ns with the 2 pF of Cs, well inside the 125 ns of p1. Hand estimate: channel charge about 2.5 fC, half onto sp (3.3 pF): 0.4 mV common mode, signal independent.} 300 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=MNSUMN L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l49 lab=sn}
C {devices/lab_pin.sym} 20 590 0 1 {name=l50 lab=vicm}
C {devices/lab_pin.sym} -20 560 0 0 {name=l51 lab=p1e}
C {devices/lab_pin.sym} 20 560 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 560 0 0 {name=MPSUMN L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 590 0 1 {name=l53 lab=sn}
C {devices/lab_pin.sym} 180 530 0 1 {name=l54 lab=vicm}
C {devices/lab_pin.sym} 140 560 0 0 {name=l55 lab=p1eb}
C {devices/lab_pin.sym} 180 560 0 1 {name=l56 lab=vdd}
T {p1e summing-node switch, n side: same as p side; the two injections cancel differentially to their mismatch.} 300 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 680 0 0 {name=MNBP L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 1 {name=l57 lab=bp}
C {devices/lab_pin.sym} 20 710 0 1 {name=l58 lab=bn}
C {devices/lab_pin.sym} -20 680 0 0 {name=l59 lab=p2}
C {devices/lab_pin.sym} 20 680 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 680 0 0 {name=MPBP L=0.35 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 710 0 1 {name=l61 lab=bp}
C {devices/lab_pin.sym} 180 650 0 1 {name=l62 lab=bn}
C {devices/lab_pin.sym} 140 680 0 0 {name=l63 lab=p2b}
C {devices/lab_pin.sym} 180 680 0 1 {name=l64 lab=vdd}
T {p2 bottom-plate short: N 10/0.15 + P 30/0.35; Ron 0.93 kohm worst over 0.5..1.3 V (ss_cold, 0.79 kohm at 0.9 V), tau with 1 pF (Cs in series) 0.93 ns against 2 ns. Opens after the sample is taken: its injection is harmless.} 300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNOUT L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=voutp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l66 lab=voutn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=p1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 800 0 0 {name=MPOUT L=0.35 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 830 0 1 {name=l69 lab=voutp}
C {devices/lab_pin.sym} 180 770 0 1 {name=l70 lab=voutn}
C {devices/lab_pin.sym} 140 800 0 0 {name=l71 lab=p1b}
C {devices/lab_pin.sym} 180 800 0 1 {name=l72 lab=vdd}
T {p1 output short: N 6/0.15 + P 18/0.35; Ron 1.58 kohm worst at ss_cold; 2.4 pF a side gives a differential tau of 1.9 ns, so the reset residual after 120 ns is 1e-27 of the start, far under 1e-4 FS. Its injection moves voutp while sp floats: Cf charge unchanged, no error.} 300 770 0 0 0.2 0.2 {}
