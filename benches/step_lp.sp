* vensettle step bench, low-power mode (lp = vdd): 500 kS/s, settling at 0.9 us (stretch 0.5 us)
.param tper = 2u tp1 = 1.05u tp2 = 0.945u tsmp = 0.9u tsmp2 = 0.5u
.param nst = 40 lpmode = 1
.include ../spice/vensettle.spice
.include step.inc
.end
