* vensettle noise bench, low-power mode (lp = vdd): sampled kT/C held in p1 plus the amplification phase held in p2
.param lpmode = 1
.include ../spice/vensettle.spice

.include noise.inc
.end
