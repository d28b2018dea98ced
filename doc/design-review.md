# Design review: findings, tests and results

Two reviews ask for a test or run for each finding: the plan's review (findings DR-1 to DR-11, held
before any circuit existed) and the first cut's review (findings FR-1 to FR-7, held on the first
cut's netlists, benches and step waveform). The tables name each test or run, its result and the
run that made it. "Whole run" is `signoff run signoff/vensettle.toml` of 2026-12-25 with ota, cmfb
and bias simulated from their extracted layouts (Magic, capacitance) and the sampler from its
schematic; corners tt, ss_cold, ss_hot and ff_cold; 20 fixed-seed mismatch samples at ss_cold and
ss_hot; CI repeats it on every landing. "Schematic run" is the same run with every cell from its
schematic, made before the core was drawn. "Core run" is `signoff run signoff/core.toml` (DRC,
LVS, extraction and the rows on each drawn block alone). The second review of the plan, with its
own cases, is in the document "Design review of the plan: second round". The review of the signed-off stage
(findings RR-1 to RR-3) is the third section below.

## The plan's review (DR-1 to DR-11)

| id | finding | test or run | result | run |
|---|---|---|---|---|
| DR-1 | CM loop was positive feedback | loop_fast, loop_lp print cm_loop_dc_sign; rows cm_loop_negative_fast/_lp; step benches start from a supply ramp at every corner | -1 (negative) at all four corners in both modes; the stage starts and settles from the ramp at every corner | whole run |
| DR-2 | passive CMFB's static error | step benches print vcmc_departure_mv (rows vcmc_departure_fast/_lp, 20 mV); locked row mismatch_cm | vcmc departure at most 15.7 mV (fast, ff_cold) and 11.8 mV (low power, ss_cold); mismatch_cm worst 30.4 mV of 60 | whole run |
| DR-3 | stage gain was -2 | step benches print gain_signed | +1.9993 to +1.9998 at every corner in both modes | whole run |
| DR-4 | held-phase benches had no DC operating point | loop, noise and inner_loops benches add DC paths and print their operating point beside the step bench's p2 voltages | agree within 7 mV at every corner (loop_fast at tt: out CM 0.913 V, in CM 1.059 V, vcmc 0.626 V; step_fast at the sampling instant: 0.912, 1.053, 0.624 V). The plan's 1 Tohm paths lost to switch leakage at 125 C; the paths are 5 to 50 Mohm (design failures notes) | whole run |
| DR-5 | sampled noise under-counted | the sampled part as kT/C, 2kT(Cs+Cf+Cin)/Cf^2 from capacitances measured at the corner (FR-1 below); the held-p1 .noise printed beside it | sampled 182.7 uV (kT/C) against 167.3 uV (.noise) at ff_cold, 125 C, fast mode; totals below 350 uV at every corner (FR-1) | whole run |
| DR-6 | CMFB start-up and a floating vcms | one vcmc node; step benches print cm_startup_cycles (rows cm_startup_fast/_lp); cmfb_check shows the cell's own rate (row cmfb_cell_settle) | output CM settled within 9 cycles (fast) and 3 (low power); the cell alone within 6 cycles at every corner | whole run |
| DR-7 | TGs dead at mid-rail at the slow corners | LVT TGs; switches bench prints tg_*_ron_kohm and tau over 0.5..1.3 V (rows tg_input_tau, tg_bottom_plate_tau, and tg_sampling_tau for the input TG and p1e switch in series) | worst at ss_cold: input TG 3.8 ns, sampling path 7.4 ns (both 12 ns), bottom-plate short 1.1 ns (2 ns). The p1e switch, outside the plan's budgets, left a gain error of 0.53% at ss_hot before it was widened (design failures notes) | whole run |
| DR-8 | Miller nulling resistor without headroom | no nulling resistor: plain Miller, whose zero gm2/Cc scales with the mode; pm rows at every corner in both modes | pm_dm 69.3 to 74.7 deg (fast) and 70.1 to 74.4 deg (low power), pm_cm above 100 deg | whole run |
| DR-9 | fast settling budgeted at typical only | settle_fast at every corner; loop benches print fc_dm_mhz | settle_fast worst 0.0157% (ss_hot) against 0.05%; crossover 12.4 MHz at ss_hot, under the plan's 17 MHz budget (Cc was raised for noise), with the settling row met three times over | whole run |
| DR-10 | Cf unit count | sampler: Cf = 2 and Cs = 4 identical units a side (0.6 pF since FR-1); noise rows at the cap-low corner (ff_cold) | noise met at ff_cold (326.7 uV fast, 306.8 uV low power); gain error rows met at every corner | whole run |
| DR-11 | gain-error split tight | ota_dc prints a0_db at 0 and +-0.4 V a side (rows ota_dc_gain_fast/_lp, 72 dB), here and on the drawn OTA in the core run; gain_err rows | A0 at least 78.2 dB (fast, ss_hot) and 86.9 dB (low power); gain error at most 0.034% | whole run; core run |

## The first cut's review (FR-1 to FR-7)

| id | finding | test or run | result | run |
|---|---|---|---|---|
| FR-1 | sampled noise under-counted, noise_lp would fail | noise benches: the sampled part 2kT(Cs+Cf+Cin)/Cf^2, the capacitances measured in the bench at the corner (held in p1 with p1e open, differential AC currents at 1 MHz into the summing nodes and the outputs; the 2 x 2 impedance matrix inverted: Cs+Cf+Cin and Cf); the held-p1 .noise printed beside it (vn_sampled_noise_uv); once, the amplification phase's on switches swapped for resistors of their own on-resistance (doc/checks/p2_switch_noise.py) | at ff_cold, 125 C: Cs+Cf+Cin 3.50 pF, Cf 1.07 pF, sampled 182.7 uV against 167.3 uV of .noise. With the first cut's sizes noise_lp read 356.9 uV; after the design changes (0.6 pF units, Cc 3.6 pF, LVT load and CM diodes, sense devices' bulk on vdd: design failures notes) noise_fast 326.7 uV and noise_lp 306.8 uV at worst (ff_cold). Amplification phase with resistors: vn_amp_uv 0.1 to 0.3% higher (fast ff_cold 271.36 -> 271.68 uV, low power ff_cold 248.82 -> 249.37, fast tt 254.82 -> 255.31, low power tt 235.23 -> 235.88): the switches carry under 1% of it | whole run; the switch check on the schematic run's noise folders |
| FR-2 | a change of lp costs several samples | bench mode_change (seven segments: fast steady, to low power, low power steady, back to fast; v_final of each mode from long p2 phases), row mode_change_samples (at most 1) | the CMFB's refresh made three times its sense cap (0.3 against 0.1 pF): 0 samples to discard at every corner in both directions; worst first sample 58.6 mV of output CM (ss_hot, to low power) and 0.021% of settling (ss_cold, to low power). Before, with the first cut's CMFB: 2 samples each way at tt (CM 92 and 62 mV to low power) | whole run |
| FR-3 | not every feedback loop's stability is shown | command bench inner_loops: each loop broken at a gate by a Middlebrook probe written into a copy of the netlist that signoff gives (schematic or extraction), whole stage held in p2; rows pm_s1cm_*, pm_ota_rep_*, pm_bias_rep_* (45 deg) | the bias's replica loop had 37.4 to 47.3 deg: CDR removed (design failures notes). Extracted: local CM loop 78.7 to 94.6 deg, OTA replica 63.9 to 70.6 deg, bias replica 74.2 to 83.2 deg, every corner, both modes. The local CM loop's DC sign reads +1 with the loop broken (a positive outer path through the tail; the bench's notes), its margin and 34 to 40 dB of DC gain stand | whole run; schematic run |
| FR-4 | ota_dc_gain_fast misses at ss_hot | PMOS cascodes L 1 um (W doubled), NMOS cascodes 8 fingers (the NMOS load 102 mV over saturation at ss_hot, was 41 mV) | 78.2 dB at ss_hot, +-0.4 V a side (was 70.1 dB); met at every corner on the schematic, the extraction and the drawn OTA alone | whole run; core run |
| FR-5 | the schematics can't be read | the four sheets redrawn (stacks with wires, vdd on top, vss at the bottom, mirrored halves, a reason beside each device); each sheet's netlist compared before and after (the .subckt line, every device with its model, parameters and nets, every net name) | equal for all four (ota, cmfb and sampler line for line, bias as sets of lines: its devices are listed in another order); LVS then matches the drawn ota, cmfb and bias to them | core run |
| FR-6 | two documents folders | docs/*.md moved into doc/ | one folder, doc/ | - |
| FR-7 | the plan's replica-only first-stage load | the pending row plan-first-stage-cm removed (architecture section 3 no longer offers it) | removed | - |

## The review of the signed-off stage (RR-1 to RR-3)

Held on the signed-off stage (both configurations SIGNOFF PASS): its common-mode control failed
under ordinary mismatch in low-power mode and had no margin in fast mode, which the locked mismatch
rows (fast mode only) could not see, and the model's agreement row could not fail. The plan's
section 3 (output CM control) and its output-CM budget carry the fix; the attempts on the way are
in the document "Design failures", section "The output CM under mismatch". "Sweep" is `python3 sweep/sweep.py run` of
2026-12-26 03:02 to 03:21 UTC on tree 06f580c, the stage as signed off in this issue (document
"vensettle sweeps"; the mismatch sweeps on schematic netlists, the spot checks on the extracted
core, signoff's fixed seeds); "before"
is the same bench and seeds on the first cut's schematic (`signoff sim sweep/vensettle_sweep.toml
mismatch_lp|step_fast --samples N --schematic` of 2026-12-25 23:03, before the new sizes).

| id | finding | test or run | result | run |
|---|---|---|---|---|
| RR-1 | low-power mode loses its output CM under ordinary mismatch | the tracking pair's share of the second stage raised (9 of 17 fingers, the load at 51 fingers) and gm_t above gm2; the sense trio and the drivers' replica MRN at six and ten times their area; the load mirror's diode under a cascode and the sense tail set against the pair's tail; rows tracking_share_fast/_lp (at least 0.4), tracking_gm_ratio_fast/_lp (at least 1), mct_headroom_fast/_lp, cm_err_nominal_fast/_lp (20 mV), and in signoff/mismatch.toml the low-power twins of the locked mismatch rows (mismatch_settle_lp, mismatch_cm_lp, mismatch_cm_sigma_lp, mismatch_lp_settled) at ss_cold and ss_hot; sweep of 200 + 100 low-power samples; planted fault tracking_first_cut_split | low power, ss_cold, 200 samples: output CM error sigma 3.75 mV, worst 11.5 mV, settling worst 0.00017%; ss_hot, 100 samples: sigma 3.24 mV, worst 13.9 mV, settling worst 0.00030%; extracted core, ss_cold, 20 samples: sigma 4.46 mV, worst 11.6 mV (before: sigma 48.1 and 13.3 mV, worst 417 mV at seed 193 and 61.7 mV at seed 49, 17 and 1 samples over 60 mV, settling 0.103% at seed 193). FIXED | sweep; before |
| RR-2 | fast mode's output CM under mismatch has no margin | as RR-1; row mismatch_cm_sigma_fast (sigma at most 5 mV over the locked rows' 20 samples); sweep of 200 + 100 fast samples | fast, ss_cold, 200 samples: sigma 3.35 mV, worst 12.6 mV, settling worst 0.0075%; ss_hot, 100 samples: sigma 3.18 mV, worst 8.9 mV, settling worst 0.025%; extracted core, ss_cold, 20 samples: sigma 3.71 mV, worst 10.5 mV (before: the previous sweep's 200 samples at ss_cold, the error's magnitude mean 10.6 mV, sd 8.7 mV, worst 59.8 mV; 100 at ss_hot, signed sigma 9.75 mV, worst 28.0 mV). FIXED | sweep; before |
| RR-3 | model_agree cannot fail | the bench prints the times at which the settling error falls below 0.1, 0.05 and 0.02% of FS for good, model and transistors, both modes, and the error ratio at the sampling instant against the bench's floor (the change when the step's reltol is halved); rows model_t_fast/_lp (within 5%) and model_ratio_fast/_lp (0.8 to 1.25 above ten times the floor) at the four corners in CI; `make model-check` runs the bench on copies with deliberately wrong models (tests/cases: no settling error, a tail 2.7 times too small, the time constant 2% high and low). On the redesigned stage the model's CM-to-DM share k_ls no longer met the tail (model_t_fast 30 to 45%); the slewing aftermath took its place (document "Design failures", section "The model's rows", its subsection on the redesigned stage) | model_t_fast 1.79 / 1.03 / 1.45 / 3.06% and model_t_lp 0.36 / 1.57 / 2.07 / 0.30% at tt / ss_cold / ss_hot / ff_cold; model_ratio_lp 1.03 / 0.93 / 1.04 / 1.00; model_ratio_fast 0.81 / 0.62 / 0.84 / 0.50 (open at ss_cold and ff_cold: pending, the held steps that the model is fitted to differ there from the transistor step by 2 to 13 uV at the sampling instant); model_agree 0.00018 to 0.0016% of FS. model-check at tt: no settling error fails model_t_fast and model_t_lp (100%) and model_ratio_fast; a tail 2.7 times too small fails them (26.7 and 16.6%, ratio 0.30); the time constant 2% low meets every row; 2% high meets model_t (2.08 and 0.37%) but misses model_ratio_fast (0.790 against 0.8), a listed miss of the check. model_agree passes every wrong model, as found. FIXED for model_t and model_ratio_lp; model_ratio_fast OPEN at two corners | signoff sim model of 2026-12-26 (build/signoff/me.mod2_CORNER, 04:40 UTC, the model then committed as a9fb841); make model-check of 2026-12-26 04:54 UTC, tree 2108ab8 |

## Drawn core

The common-centroid drawing that DR-10 asked of the input pair is in the drawn OTA (layout/core.tcl:
AABBBBAA over BBAAAABB, shared tail diffusion, end dummies shorted on the tail). The sampler's caps
are not drawn (a later block). Not run yet: the skew corners sf and fs and ff at 125 C (make sweep,
listed in signoff/pending).
