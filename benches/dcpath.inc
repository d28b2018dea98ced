* dcpath.inc: DC paths for the held-phase benches (loop, noise), design review DR-4.
* Nodes reached only through capacitors (summing nodes sp/sn, bottom plates bp/bn in p2, the CMFB
* node vcmc) get noiseless resistors, reached by their hierarchical names (ngspice
* joins a bench node named xdut.NET to the stage's net NET). Each resistor ends not on the far
* plate itself but on a noiseless behavioural copy of it shifted by the voltage that capacitor
* holds in steady operation, so the paths carry no DC current at the true operating point and
* their only effect is to define it:
*   across Cf: sp - voutp = vicm - vcm   (sp sits at vicm, the output CM at vcm)
*   across Cs: sp - bp    = vicm - vcm   (bp holds the input CM, 0.9 V = vcm in these benches)
*   sp to vicm directly, and vcmc to its refresh value vcmref + output CM - vcm (what the
*   switched-capacitor CMFB settles to);
*   bp and bn to the input CM (vcm, 0.9 V, as the step bench's inputs): in p2 the bottom plates
*   are joined to each other only, and without this path their level came from junction
*   leakage (0.22 V at tt), which dragged the summing nodes to 0.57 V through the Cs path.
* For AC each path is a resistor to the far plate (the shift is DC only): Rs:Rf = Cf:Cs, the summing
* node's path to vicm in the ratio of the OTA input capacitance (about 0.2 pF), so the
* divider is flat: Rf Cf = Rs Cs.
* Size of the paths: the plan asked for 1 Tohm paths with corners below 1 Hz. On the real cells the
* off switches' junction and subthreshold leakage (pA at 27 C, up to nA at 125 C) through 1 Tohm
* moved the held operating point by volts (noise_fast at tt, 125 C: vcmc at 0.05 V, outputs at the
* rail). The paths are therefore 5..50 Mohm: 1 nA moves a node by at most 50 mV, and every corner
* (Rf Cf = 10 us: 16 kHz) stays more than 300 times below the lowest loop crossover (lp, 5 MHz), so
* the loop gain near crossover and the noise integral are those of the switched circuit.
.param rdcf = 10Meg         $ across Cf = 1 pF
.param rdcs = 5Meg          $ across Cs = 2 pF (Rs:Rf = Cf:Cs)
.param rdci = 50Meg         $ summing node to vicm (Cin about 0.2 pF)
.param rdcc = 10Meg         $ vcmc to its refresh value
bdfp dfp 0 v = v(outp) + v(xdut.vicm) - v(vcm)
bdfn dfn 0 v = v(outn) + v(xdut.vicm) - v(vcm)
bdsp dsp 0 v = v(xdut.bp) + v(xdut.vicm) - v(vcm)
bdsn dsn 0 v = v(xdut.bn) + v(xdut.vicm) - v(vcm)
bdcm dcm 0 v = v(xdut.vcmref) + (v(outp) + v(outn))/2 - v(vcm)
rdfp xdut.sp dfp {rdcf} noisy=0
rdfn xdut.sn dfn {rdcf} noisy=0
rdsp xdut.sp dsp {rdcs} noisy=0
rdsn xdut.sn dsn {rdcs} noisy=0
rdbp xdut.bp vcm {rdcs} noisy=0
rdbn xdut.bn vcm {rdcs} noisy=0
rdip xdut.sp xdut.vicm {rdci} noisy=0
rdin xdut.sn xdut.vicm {rdci} noisy=0
rdcm xdut.vcmc dcm {rdcc} noisy=0
