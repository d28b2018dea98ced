v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: bottom-plate sampling front end of the vensettle gain-of-two stage} 0 -600 0 0 0.4 0.4 {}
T {p1: the input TGs put vin on the Cs bottom plates bp/bn; p1e (p1 with its fall 1 ns early) holds the summing nodes sp/sn at vicm; voutp-voutn shorted.
p2: bp-bn shorted, the charge of Cs moves onto Cf: gain Cs/Cf = 2. Per side Cs = 4 and Cf = 2 identical 0.6 pF MIM units (ratio from counts, DR-10); LVT TGs (DR-7).
Ron figures: switches bench (benches/switches.sp), signoff sim at ss_cold (ss, 1.62 V, -40 C) unless named. p half above the axis, n half mirrored below it.} 0 -550 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -240 0 1 {name=p1 lab=vinp}
C {devices/iopin.sym} 0 240 0 1 {name=p2 lab=vinn}
C {devices/iopin.sym} 3900 -260 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} 3900 260 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} 0 -140 0 1 {name=p5 lab=bp}
C {devices/iopin.sym} 0 140 0 1 {name=p6 lab=bn}
C {devices/iopin.sym} 3900 -140 0 0 {name=p7 lab=voutp}
C {devices/iopin.sym} 3900 140 0 0 {name=p8 lab=voutn}
C {devices/iopin.sym} 0 -360 0 1 {name=p9 lab=vicm}
C {devices/ipin.sym} 0 -100 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} 0 -60 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} 0 -20 0 0 {name=p12 lab=p1e}
C {devices/ipin.sym} 0 20 0 0 {name=p13 lab=p1eb}
C {devices/ipin.sym} 0 60 0 0 {name=p14 lab=p2}
C {devices/ipin.sym} 0 100 0 0 {name=p15 lab=p2b}
C {devices/iopin.sym} 0 -420 0 1 {name=p16 lab=vdd}
C {devices/iopin.sym} 0 420 0 1 {name=p17 lab=vss}
N 0 -420 3800 -420 {}
C {devices/lab_wire.sym} 3800 -420 0 0 {name=l19 lab=vdd}
T {vdd: the bulks of the PMOS switches (body = vdd on each symbol); no other device is on it} 60 -410 0 0 0.2 0.2 {}
N 0 420 3800 420 {}
C {devices/lab_wire.sym} 3800 420 2 1 {name=l20 lab=vss}
T {vss: the bulks of the NMOS switches (body = vss on each symbol); no other device is on it} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CSP1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CSP2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=CSP3 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=CSP4 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=CFP1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -200 0 0 {name=CFP2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 2 1 {name=CSN1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 2 1 {name=CSN2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 2 1 {name=CSN3 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 2 1 {name=CSN4 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 2 1 {name=CFN1 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 200 2 1 {name=CFN2 model=cap_mim_m3_1 W=17.155 L=17.155 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -190 0 0 {name=MNINP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 460 -190 2 0 {name=MPINP L=0.35 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 190 2 1 {name=MNINN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 460 190 0 1 {name=MPINN L=0.35 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2600 -310 2 1 {name=MNSUMP L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2860 -310 0 1 {name=MPSUMP L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2600 310 0 0 {name=MNSUMN L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2860 310 2 0 {name=MPSUMN L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 0 0 0 {name=MNBP L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 960 0 2 0 {name=MPBP L=0.35 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2600 0 0 0 {name=MNOUT L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X body=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2860 0 2 0 {name=MPOUT L=0.35 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X body=vdd}
T {MNINP/MPINP: input TG (p1), N 6/0.15 + P 18/0.35; Ron 1.58 kohm worst over 0.5..1.3 V (at 0.85 V; 0.75 kohm ss_hot):
tau with Cs 2.4 pF 3.8 ns against 12 ns. Its injection lands on bp after p1e opened: no charge reaches sp.} 240 -300 0 0 0.2 0.2 {}
N 0 -240 220 -240 {}
N 220 -240 440 -240 {}
N 220 -220 220 -240 {}
N 440 -220 440 -240 {}
N 220 -160 220 -140 {}
N 440 -160 440 -140 {}
N 180 -190 160 -190 {}
C {devices/lab_pin.sym} 160 -190 0 0 {name=l1 lab=p1}
N 480 -190 500 -190 {}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l2 lab=p1b}
N 0 -140 220 -140 {}
N 220 -140 440 -140 {}
N 440 -140 830 -140 {}
N 830 -140 1000 -140 {}
N 1000 -140 1200 -140 {}
N 1200 -140 1400 -140 {}
N 1400 -140 1600 -140 {}
N 1600 -140 1800 -140 {}
C {devices/lab_wire.sym} 1000 -140 0 0 {name=l3 lab=bp}
T {MNBP/MPBP: p2 bottom-plate short, N 10/0.15 + P 30/0.35; Ron 0.93 kohm worst over 0.5..1.3 V (0.79 kohm at 0.9 V):
tau with 1.2 pF (Cs in series) 1.1 ns against 2 ns. Opens after the sample is taken: its injection is harmless.} 1060 -10 0 0 0.2 0.2 {}
N 720 -30 720 -50 {}
N 940 -30 940 -50 {}
N 720 -50 830 -50 {}
N 830 -50 940 -50 {}
N 830 -50 830 -140 {}
N 720 30 720 50 {}
N 940 30 940 50 {}
N 720 50 830 50 {}
N 830 50 940 50 {}
N 830 50 830 140 {}
N 680 0 660 0 {}
C {devices/lab_pin.sym} 660 0 0 0 {name=l4 lab=p2}
N 980 0 1000 0 {}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l5 lab=p2b}
T {CSP1..CSP4 = Cs, bp to sp: 4 units of 0.6 pF, W = L = 17.155 um (was 0.5 pF): sampled noise 2kT(Cs+Cf+Cin)/Cf^2 (FR-1).
Unit 0.599 pF at tt (2 fF/um2 over (W + 0.15 um)^2; ngspice AC check); one instance a unit, one mismatch draw each (DR-10).} 1130 -320 0 0 0.2 0.2 {}
N 1200 -230 1200 -260 {}
N 1400 -230 1400 -260 {}
N 1600 -230 1600 -260 {}
N 1800 -230 1800 -260 {}
N 1200 -170 1200 -140 {}
N 1400 -170 1400 -140 {}
N 1600 -170 1600 -140 {}
N 1800 -170 1800 -140 {}
N 1200 -260 1400 -260 {}
N 1400 -260 1600 -260 {}
N 1600 -260 1800 -260 {}
N 1800 -260 1950 -260 {}
N 1950 -260 2100 -260 {}
C {devices/lab_wire.sym} 1950 -260 0 0 {name=l6 lab=sp}
T {CFP1, CFP2 = Cf, sp to voutp: 2 units of 0.6 pF as in Cs
(FR-1), 1.2 pF: gain Cs/Cf = 2 from the unit counts} 2030 -320 0 0 0.2 0.2 {}
N 2100 -230 2100 -260 {}
N 2300 -230 2300 -260 {}
N 2100 -170 2100 -140 {}
N 2300 -170 2300 -140 {}
N 2100 -260 2300 -260 {}
N 2300 -260 2620 -260 {}
N 2100 -140 2300 -140 {}
N 2300 -140 2730 -140 {}
N 2730 -140 3900 -140 {}
T {MNSUMP/MPSUMP: p1e summing-node switch, N 10/0.15 + P 10/0.35. At 4 and 2 um they reached 6 to 10 kohm at 0.92 V, mid-rail at 1.62 V,
and left a 1 mV residue at the end of p1 (0.5% of gain error at ss_hot); now worst 2.2 kohm, sampling tau 7.4 ns (row tg_sampling_tau).} 3000 -330 0 0 0.2 0.2 {}
N 2620 -280 2620 -260 {}
N 2840 -280 2840 -260 {}
N 2620 -260 2840 -260 {}
N 2840 -260 3900 -260 {}
N 2620 -340 2620 -360 {}
N 2840 -340 2840 -360 {}
N 2620 -360 2730 -360 {}
N 2730 -360 2840 -360 {}
C {devices/lab_wire.sym} 2730 -360 0 0 {name=l7 lab=vicm}
N 2580 -310 2560 -310 {}
C {devices/lab_pin.sym} 2560 -310 0 0 {name=l8 lab=p1e}
N 2880 -310 2900 -310 {}
C {devices/lab_pin.sym} 2900 -310 0 1 {name=l9 lab=p1eb}
T {MNOUT/MPOUT: p1 output short, N 6/0.15 + P 18/0.35; Ron 1.58 kohm worst: with about 2.7 pF a side, differential tau 2.1 ns,
reset residual after 120 ns 1e-24 of the start, far under 1e-4 FS. Its injection moves voutp while sp floats: Cf charge unchanged.} 3000 -10 0 0 0.2 0.2 {}
N 2620 -30 2620 -50 {}
N 2840 -30 2840 -50 {}
N 2620 -50 2730 -50 {}
N 2730 -50 2840 -50 {}
N 2730 -50 2730 -140 {}
N 2620 30 2620 50 {}
N 2840 30 2840 50 {}
N 2620 50 2730 50 {}
N 2730 50 2840 50 {}
N 2730 50 2730 140 {}
N 2580 0 2560 0 {}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l10 lab=p1}
N 2880 0 2900 0 {}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l11 lab=p1b}
T {MNINN/MPINN: input TG, n side: the same as the p side (matched).} 240 270 0 0 0.2 0.2 {}
N 0 240 220 240 {}
N 220 240 440 240 {}
N 220 220 220 240 {}
N 440 220 440 240 {}
N 220 160 220 140 {}
N 440 160 440 140 {}
N 180 190 160 190 {}
C {devices/lab_pin.sym} 160 190 0 0 {name=l12 lab=p1}
N 480 190 500 190 {}
C {devices/lab_pin.sym} 500 190 0 1 {name=l13 lab=p1b}
N 0 140 220 140 {}
N 220 140 440 140 {}
N 440 140 830 140 {}
N 830 140 1000 140 {}
N 1000 140 1200 140 {}
N 1200 140 1400 140 {}
N 1400 140 1600 140 {}
N 1600 140 1800 140 {}
C {devices/lab_wire.sym} 1000 140 2 1 {name=l14 lab=bn}
T {CSN1..CSN4 = Cs, bn to sn: the same as CSP (matched).} 1130 290 0 0 0.2 0.2 {}
N 1200 230 1200 260 {}
N 1400 230 1400 260 {}
N 1600 230 1600 260 {}
N 1800 230 1800 260 {}
N 1200 170 1200 140 {}
N 1400 170 1400 140 {}
N 1600 170 1600 140 {}
N 1800 170 1800 140 {}
N 1200 260 1400 260 {}
N 1400 260 1600 260 {}
N 1600 260 1800 260 {}
N 1800 260 1950 260 {}
N 1950 260 2100 260 {}
C {devices/lab_wire.sym} 1950 260 2 1 {name=l15 lab=sn}
T {CFN1, CFN2 = Cf, sn to voutn:
the same as CFP.} 2030 290 0 0 0.2 0.2 {}
N 2100 230 2100 260 {}
N 2300 230 2300 260 {}
N 2100 170 2100 140 {}
N 2300 170 2300 140 {}
N 2100 260 2300 260 {}
N 2300 260 2620 260 {}
N 2100 140 2300 140 {}
N 2300 140 2730 140 {}
N 2730 140 3900 140 {}
T {MNSUMN/MPSUMN: p1e summing-node switch, n side: the same as the p side;
the two injections cancel differentially to their mismatch.} 3000 300 0 0 0.2 0.2 {}
N 2620 280 2620 260 {}
N 2840 280 2840 260 {}
N 2620 260 2840 260 {}
N 2840 260 3900 260 {}
N 2620 340 2620 360 {}
N 2840 340 2840 360 {}
N 2620 360 2730 360 {}
N 2730 360 2840 360 {}
C {devices/lab_wire.sym} 2730 360 2 1 {name=l16 lab=vicm}
N 2580 310 2560 310 {}
C {devices/lab_pin.sym} 2560 310 0 0 {name=l17 lab=p1e}
N 2880 310 2900 310 {}
C {devices/lab_pin.sym} 2900 310 0 1 {name=l18 lab=p1eb}
