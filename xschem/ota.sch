v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=vcmc}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=rstb}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=vbnc}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=vss}
T {ota: two-stage gm/ID-sized Miller OTA, fully differential (vensettle)} -600 -400 0 0 0.35 0.35 {}
T {Two-stage Miller OTA, fully differential. Stage 1: LVT PMOS pair, PMOS cascodes (vbpc), NMOS cascodes (vbnc) over an NMOS load} -600 -360 0 0 0.25 0.25 {}
T {driven by a local CM loop: sense pair MCA/MCB against MCR, whose gate vr1 comes from MRN, a replica of the second-stage drivers, so} -600 -330 0 0 0.25 0.25 {}
T {the first-stage output CM sits where MN2A/B carry their nominal current (the load senses its own outputs; no replica-only bias).} -600 -300 0 0 0.25 0.25 {}
T {Stage 2: LVT NMOS common source with PMOS current-source loads; the tracking transistors MTA/B (gate vcmc, from the passive SC CMFB)} -600 -270 0 0 0.25 0.25 {}
T {carry 90 of its 240 uA and take its mismatch: vcmc acts on stage 2 only, one inversion (design review DR-1, DR-2).} -600 -240 0 0 0.25 0.25 {}
T {Compensation: plain Miller, Cc from each output to its own first-stage output. No nulling resistor: the right-half-plane zero gm2/Cc} -600 -210 0 0 0.25 0.25 {}
T {scales with the mode as the crossover does (DR-8). Indirect (cascode-node) compensation was the first cut; its NMOS load and cascode} -600 -180 0 0 0.25 0.25 {}
T {noise reached the output through Cc (amplifier noise 520 uV against 253 uV now at tt, 125 C; design failures notes).} -600 -150 0 0 0.25 0.25 {}
T {Currents are for fast mode; lp = 1 scales every one by 1/8 through vbp. Units: PMOS source finger pfet_01v8 4 um / 0.5 um = 5 uA} -600 -120 0 0 0.25 0.25 {}
T {from vbp; LVT NMOS finger 4 um / 0.5 um = 15 uA. Matched devices have 4 um fingers and nf >= 2: the kit model bins for 1 to 2 um} -600 -90 0 0 0.25 0.25 {}
T {fingers, and nf = 1 against nf >= 2, differ by 5 to 60 %. inp -> MP1 -> o1a -> MN2A -> outp, so outp - outn = A (inp - inn).} -600 -60 0 0 0.25 0.25 {}
T {Figures quoted below: signoff run of 2026-12-25 (schematic, four corners) unless a bench is named.} -600 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=0.5 W=208 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MT: tail, 52 source fingers = 260 uA (32 uA lp); VSD 0.25 V at ss_cold, 1.62 V (Vdsat 0.12 V).} 140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP1 L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l5 lab=d1a}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l8 lab=s}
T {MP1/MP2: input pair, 130 uA each, gm/ID 11 (gm1 1.3 mS at tt); GBW = gm1 / Cc = 66 MHz. LVT for headroom} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MP2 L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l9 lab=d1b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 20 160 0 1 {name=l12 lab=s}
T {(VSG 0.53 V tt, 0.72 V ss_cold); bulk on the tail node (own n-well); 32 fingers each for a common centroid.} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=MPC1 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l13 lab=o1a}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l15 lab=d1a}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l16 lab=vdd}
T {MPC1/MPC2: PMOS cascodes, 16 fingers (8 uA a finger, half the pair's count: less capacitance on d1); they lift the} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MPC2 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l17 lab=o1b}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=d1b}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=vdd}
T {stage-1 gain to about 400 (pair gm/gds alone 20). Gate vbpc: set in bias so the pair keeps about 0.25 V VSD.} 140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNC1 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l21 lab=o1a}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l22 lab=vbnc}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l23 lab=xa}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l24 lab=vss}
T {MNC1/MNC2: NMOS cascodes, 130 uA at 8 uA/um; VDS 0.06..0.38 V above Vdsat over corners and modes (least: ss_hot, fast).} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNC2 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=o1b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 lab=xb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l28 lab=vss}
T {MNC2: as MNC1.} 140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=MNL1 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l29 lab=xa}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l30 lab=vcmn}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l32 lab=vss}
T {MNL1/MNL2: the NMOS load, 8 fingers of 4/2 um mirrored 4:1 from MCD; L = 2 um keeps it in strong inversion in fast} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNL2 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l33 lab=xb}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 lab=vcmn}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 lab=vss}
T {mode (gm/ID 6..9; 14..21 in lp), so its noise current stays below the pair's: with 1 um it led the noise.} 140 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MCT L=0.5 W=52 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l37 lab=sc}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l40 lab=vdd}
T {MCT: CM-sense tail, 13 fingers = 65 uA: MCR carries the 32.5 uA that MCD mirrors 4:1 into the 130 uA load.} 1540 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MCA L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l41 lab=cd2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=o1a}
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 lab=sc}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=vdd}
T {MCA/MCB: 4 fingers each, sense the first-stage output CM (parallel, gates o1a and o1b); CM up -> less current here,} 140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MCB L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l45 lab=cd2}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l46 lab=o1b}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l47 lab=sc}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l48 lab=vdd}
T {more in MCR -> MCD -> vcmn up -> the load pulls harder -> CM down: negative feedback with one high-impedance node (o1).} 1540 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MCR L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l49 lab=vcmn}
C {devices/lab_pin.sym} -20 960 0 0 {name=l50 lab=vr1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=sc}
C {devices/lab_pin.sym} 20 960 0 1 {name=l52 lab=vdd}
T {MCR: the width of MCA + MCB, gate at vr1. 4 fingers a side (2 gave 59.5 mV of mismatch_cm). (4/1 um sense devices} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MCD L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l53 lab=vcmn}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l54 lab=vcmn}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l56 lab=vss}
T {slowed the local CM loop: the output CM drifted 164 mV under mismatch.) MCD: diode for vcmn.} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=MCD2 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l57 lab=cd2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l58 lab=cd2}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l60 lab=vss}
T {MCD2: equal diode on the sense side, so both sense branches see the same drain voltage.} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MRP L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l61 lab=rd}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l64 lab=vdd}
T {MRP: replica current, 6 fingers = 30 uA = 2 driver fingers of MRN.} 1540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MRN L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l65 lab=rd}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l66 lab=vr1}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l68 lab=vss}
T {MRN: replica of MN2A/B at the same 15 uA a finger: vr1 is the driver gate voltage at nominal current.} 140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1280 0 0 {name=MRF L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l70 lab=rd}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l71 lab=vr1}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l72 lab=vss}
T {MRF: follower that closes the replica loop with rd 0.30..0.57 V above vr1 (0.77..1.24 V over corners and modes),} 1540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=MRQ L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l73 lab=vr1}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l74 lab=vr1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l76 lab=vss}
T {so the replica sees nearly the drivers' drain voltage (without it the lp drivers ran 22 % hot). MRQ: the follower's small load, 2/8.} 140 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1440 0 0 {name=MN2A L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l78 lab=o1a}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l80 lab=vss}
T {MN2A/MN2B: second-stage drivers, 10 LVT fingers = 150 uA (gm2 2.2 mS at tt); LVT keeps o1 near 0.6 V, leaving room for} 1540 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MN2B L=0.5 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l82 lab=o1b}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l84 lab=vss}
T {the stage-1 stack at 1.62 V; the second pole gm2 / CL and the zero gm2 / Cc leave 70..75 deg of phase margin.} 140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=MTA L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l86 lab=vcmc}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l88 lab=vss}
T {MTA/MTB: tracking transistors, 6 LVT fingers = 90 uA at vcmc = vcmref (gm 1.3 mS at tt): a first-stage CM error reaches the output} 1540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MTB L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l89 lab=outn}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l90 lab=vcmc}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l92 lab=vss}
T {CM 1.7:1. 8 + 8 fingers (with 2-finger sense devices) cut mismatch_cm from 59.5 to 25 mV but lifted the noise past 350 uV.} 140 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=MLA L=0.5 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1420 1760 0 1 {name=l96 lab=vdd}
T {MLA/MLB: second-stage PMOS loads, 48 fingers = 240 uA = MN2 + MT; Vdsat 0.12..0.16 V, so saturated at 1.3 V out} 1540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MLB L=0.5 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l98 lab=vbp}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l100 lab=vdd}
T {at 1.62 V (0.32 V across).} 140 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1920 0 0 {name=CCA model=cap_mim_m3_1 W=42.43 L=42.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1890 0 1 {name=l101 lab=o1a}
C {devices/lab_pin.sym} 1400 1950 0 1 {name=l102 lab=outp}
T {CCA/CCB: Cc = 3.2 pF MIM (40 um square), bottom plate on the output. Cc sets the amplifier noise (kT/Cc), which with} 1540 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2080 0 0 {name=CCB model=cap_mim_m3_1 W=42.43 L=42.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l103 lab=o1b}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l104 lab=outn}
T {the sampled kT/C stays under 350 uV at 125 C in both modes (344 uV worst); loop crossover 14.4..23.2 MHz fast, 3.0..4.5 MHz lp.} 140 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2080 0 0 {name=MRSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2050 0 1 {name=l105 lab=o1a}
C {devices/lab_pin.sym} 1380 2080 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 1420 2110 0 1 {name=l107 lab=o1b}
C {devices/lab_pin.sym} 1420 2080 0 1 {name=l108 lab=vss}
T {MRSN/MRSP: first-stage short in p1 (rst = p1): without it the open-loop OTA rails stage 1 in p1} 1540 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=MRSP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l109 lab=o1a}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l110 lab=rstb}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l111 lab=o1b}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l112 lab=vdd}
T {and p2 starts with a recovery; small, to keep charge injection onto o1 low.} 140 2220 0 0 0.2 0.2 {}
