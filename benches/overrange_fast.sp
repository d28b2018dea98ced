* vensettle over-range bench, fast mode (lp = 0): 4 MS/s, settling at 110 ns into 1 pF per side
.param tper = 250n tp1 = 125n tp2 = 120n tsmp = 110n
.param nst = 16 nrec = 4 lpmode = 0
.include ../spice/vensettle.spice
.include overrange.inc
.end
