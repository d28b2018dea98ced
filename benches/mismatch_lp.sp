* vensettle mismatch bench, low-power mode (lp = vdd): step_lp's stimulus and measures with 12
* start-up cycles in place of 40, for the low-power mismatch rows (20 samples a corner). The output
* CM settles within 5 mV in 3 cycles at every corner (cm_startup_lp); the bench prints
* cm_drift_mv, the output CM's largest move over the last two cycles before each measured sample,
* and the row mismatch_lp_settled holds it under 1 mV for every sample, so the figures are those of
* a settled stage. 12 cycles (24 us) and two long cycles (21 us) against step_lp's 101 us.
.param tper = 2u tp1 = 1.05u tp2 = 0.945u tsmp = 0.9u tsmp2 = 0
.param nst = 12 lpmode = 1
.include ../spice/vensettle.spice
.include step.inc
.end
