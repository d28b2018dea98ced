Design review of the plan: second round
=======================================

Two cases from a second reading of the plan and the specification (nothing was simulated for
them). Each was checked with the shortest simulation that shows it; both held for the plan as it
was written. The first round's findings, DR-1 to DR-11, are in the document "Design review:
findings, tests and results".

Case 1: the 3 dB test misplaces the upper edge of the input common-mode window
-------------------------------------------------------------------------------

*Plan, section 5, icm bench; row icm_window.* As the input common mode rises, the PMOS tail leaves
saturation and its current falls; the pair's and cascodes' gm ro rise with it, and the local CM
loop holds the first stage's output CM, so the differential gain does not fall 3 dB until long
after the tail has lost its current. A 3 dB test therefore reports the upper edge too high and a
margin that is not there.

*Held.* The icm bench prints both edges: at ss_cold, 1.62 V, the tail current has fallen 5% at an
input CM of 0.76 V, while the gain falls 3 dB only at 0.90 V (low-power mode: 0.86 V against
1.02 V); the operating input CM is 0.60 V (whole run of 2026-12-25).

*Fixed.* The icm bench puts the upper edge where the tail current (the OTA's supply current less
its value with the pair cut off) has fallen 5% from its value at the operating input CM, with the
output CM held; the 3 dB gain test stays for the lower edge. margin_mv is the smaller distance,
the worse of the two modes.

Case 2: a replica-biased first-stage load has no feedback
---------------------------------------------------------

*Plan, section 3, common-mode control.* The plan offered a replica-biased NMOS load for the first
stage, which does not sense the real outputs: a 1% difference between load and tail moves the
first-stage output CM by about 170 mV, far more than vcmc on the second stage can take back.

*Held* for the plan's option, by the same arithmetic on this design's figures; it was not built.

*Already handled in the design.* The OTA's first-stage load senses the common mode of its own
outputs: sense devices MCA and MCB (gates on both first-stage outputs) against MCR (gate at the
driver replica's voltage) steer the whole NMOS load through MCD. The replica only sets the target
level. The 20-sample mismatch runs at ss_cold and ss_hot (rows mismatch_settle and mismatch_cm)
draw every device of this loop. The plan's text still offers the replica-only option; it is the
lead's to change (listed in signoff/pending).
