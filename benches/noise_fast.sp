* vensettle noise bench, fast mode (lp = 0): sampled kT/C held in p1 plus the amplification phase held in p2
.param lpmode = 0
.include ../spice/vensettle.spice

.include noise.inc
.end
