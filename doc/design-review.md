# Design review: findings, tests and results

The plan's design review (findings DR-1 to DR-11, held before any circuit existed) asks for a test
or run for each finding. This table names them, with the result and the run that made it. "Whole
run" is `signoff run signoff/vensettle.toml` of 2026-12-25 on the schematic (sampler, ota, cmfb,
bias as transistors; corners tt, ss_cold, ss_hot, ff_cold; 20 fixed-seed mismatch samples at
ss_cold and ss_hot); CI repeats it on every landing. The second review of the plan, with its own
cases, is in the document "Design review of the plan: second round".

| id | finding | test or run | result | run |
|---|---|---|---|---|
| DR-1 | CM loop was positive feedback | loop_fast, loop_lp print cm_loop_dc_sign; rows cm_loop_negative_fast/_lp; step benches start from a supply ramp at every corner | -1 (negative) at all four corners in both modes; the stage starts and settles from the ramp at every corner | whole run |
| DR-2 | passive CMFB's static error | step benches print vcmc_departure_mv (rows vcmc_departure_fast/_lp, 20 mV); locked row mismatch_cm | vcmc departure at most 11.8 mV (both modes, every corner); mismatch_cm worst 28.8 mV of 60 | whole run |
| DR-3 | stage gain was -2 | step benches print gain_signed | +1.999 at every corner in both modes | whole run |
| DR-4 | held-phase benches had no DC operating point | loop and noise benches add DC paths and print their operating point (output CM, input CM, vcmc) beside the step bench's p2 voltages | agree at tt (loop_fast: out CM 0.905 V, in CM 0.994 V, vcmc 0.618 V; step_fast at the sampling instant: 0.904, 0.992, 0.617 V). The plan's 1 Tohm paths lost to switch leakage at 125 C; the paths are 5 to 50 Mohm (design failures notes) | whole run, tt |
| DR-5 | sampled noise under-counted | noise benches print vn_sampled_uv from (Cs v(sp,bp) + Cf v(sp,voutp) + Cin v(sp)) / Cf and vn_amp_uv | sampled 162 to 181 uV, amplifier 243 to 294 uV, total at most 344 uV (noise_lp, ff_cold, 125 C) | whole run |
| DR-6 | CMFB start-up and a floating vcms | one vcmc node; step benches print cm_startup_cycles (rows cm_startup_fast/_lp); cmfb_check shows the cell's own rate (row cmfb_cell_settle) | see the README's results table | whole run |
| DR-7 | TGs dead at mid-rail at the slow corners | LVT TGs; switches bench prints tg_*_ron_kohm and tau over 0.5..1.3 V (rows tg_input_tau, tg_bottom_plate_tau) | input TG 3.2 ns, bottom-plate short 0.93 ns worst (ss_cold), against 12 and 2 ns | whole run |
| DR-8 | Miller nulling resistor without headroom | no nulling resistor: plain Miller, whose zero gm2/Cc scales with the mode; pm rows at every corner in both modes | pm_dm 70 to 75 deg, pm_cm above 102 deg, both modes, every corner | whole run |
| DR-9 | fast settling budgeted at typical only | settle_fast at every corner; loop benches print fc_dm_mhz | settle_fast worst 0.012% (ss_hot) against 0.05%; crossover 14.4 MHz at ss_hot, under the plan's 17 MHz budget (Cc was raised for noise), with the settling row met 4 times over | whole run |
| DR-10 | Cf unit count | sampler: Cf = 2 and Cs = 4 identical 0.5 pF units a side; noise rows at the cap-low corner (ff_cold) | noise met at ff_cold (344 of 350 uV in low-power mode); gain error rows met at every corner | whole run |
| DR-11 | gain-error split tight | ota_dc prints a0_db at 0 and +-0.4 V a side (rows ota_dc_gain_fast/_lp, 72 dB); gain_err rows | see the README's results table | whole run |

Not tested yet: the common-centroid drawing of the caps and the input pair (DR-10's layout half)
comes with the drawn core; the skew corners sf and fs and ff at 125 C are a make sweep of a later
issue; mode_change_samples has no bench yet (listed in signoff/pending).
