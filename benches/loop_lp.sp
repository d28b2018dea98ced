* vensettle loop-gain bench, low-power mode (lp = vdd): Middlebrook injection, switches held in p2
.param lpmode = 1
.include ../spice/vensettle.spice
.include loop.inc
.end
