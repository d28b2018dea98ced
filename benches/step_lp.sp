* vensettle step bench, low-power mode (lp = vdd): 500 kS/s, settling at 0.9 us (stretch 0.5 us)
* 12 start-up cycles (40 before issue 11): the output CM settles within 5 mV in 4 cycles at most
* (cm_startup_lp), and cm_drift_mv (rows step_settled_lp, mismatch_lp_settled) shows it still at
* the measured samples. The low-power mismatch rows use this bench too (signoff/mismatch.toml).
.param tper = 2u tp1 = 1.05u tp2 = 0.945u tsmp = 0.9u tsmp2 = 0.5u
.param nst = 12 lpmode = 1
.include ../spice/vensettle.spice
.include step.inc
.end
