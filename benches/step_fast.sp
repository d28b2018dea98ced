* vensettle step bench, fast mode (lp = 0): 4 MS/s, settling at 110 ns into 1 pF per side
* 20 start-up cycles (40 before issue 11): the output CM settles within 5 mV in 10 cycles at most
* (cm_startup_fast), and cm_drift_mv (row step_settled_fast) shows it still at the measured samples.
.param tper = 250n tp1 = 125n tp2 = 120n tsmp = 110n tsmp2 = 0
.param nst = 20 lpmode = 0
.include ../spice/vensettle.spice
.include step.inc
.end
