* vensettle loop-gain bench, fast mode (lp = 0): Middlebrook injection, switches held in p2
.param lpmode = 0
.include ../spice/vensettle.spice
.include loop.inc
.end
