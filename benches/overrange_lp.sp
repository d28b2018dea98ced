* vensettle over-range bench, low-power mode (lp = vdd): 500 kS/s, settling at 0.9 us
.param tper = 2u tp1 = 1.05u tp2 = 0.945u tsmp = 0.9u
.param nst = 12 nrec = 4 lpmode = 1
.include ../spice/vensettle.spice
.include overrange.inc
.end
