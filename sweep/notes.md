## Notes on the sweep (hand-written, in sweep/notes.md; sweep/sweep.py appends them)

**The reference current as a parameter.** The benches draw iref from the parameter iref_val,
10 uA by default (`.param iref_val = 10u` beside each iref source: benches/step.inc,
mode_change.sp, held_p2.inc, noise.inc, ota_fixture.inc, bias_legs.sp). signoff writes the
parameters of --at (and of a corner's params) into the deck's header and again after the deck's
own text, so its value wins over the deck's default (a test deck with the default 10u, run with
--at 9u,11u and with a corner's params of 8u, printed 9, 11 and 8 uA; 2026-12-25). A command
bench is different: benches/inner_loops.py writes its decks with signoff's header first and
held_p2.inc after it, so there the default wins and --at iref_val does not reach it
(`signoff sim signoff/vensettle.toml inner_loops --corner tt --at iref_val=9u` printed the tt
figures of 10 uA: s1cm_pm_deg 81.274, ota_rep_pm_deg 69.703; its header.spice holds
`.param iref_val=9u`). The iref sweep leaves inner_loops out.

**The default against the fixed 10 uA** (runs of 2026-12-25 in the session's scratch
folder, `signoff sim signoff/vensettle.toml BENCH --corner tt --samples 0 -j 1`, extracted core,
before and after the change):
- loop_fast at tt: every printed figure the same to its printed digits (pm_dm_deg 70.243,
  pm_cm_deg 104.66, fc_dm_mhz 15.423, ...).
- step_fast at tt: every printed figure the same to its printed digits (settle_err_pct 0.0044756,
  gain_err_pct 0.013469, offset_mv -0.00025, ...) except the power: pwavg 0.0015851 -> 0.0015852
  (power_mw 1.585149 -> 1.585155 in the row line, 4 ppm). On the schematic (--schematic) the same
  change moved settle_err_pct at tt from 0.0031254 to 0.0030879 (power_mw 1.585109 -> 1.585107).
  Cause: ngspice's .param evaluation gives 10u as 9.999999999999999e-06, one unit in the last
  place below the 1e-05 that the B source's own parser read from the literal 10u (a B source
  printing (10u - {p})*1e25 gives 1.69e4 for every way of writing p: 10u, 1e-5, 10e-6,
  0.00001); every way of writing the parameter goes through that evaluation. A hand rerun of the
  schematic deck with the literal alone changed to `{10u}` gave the old figures bit for bit, and
  with `.param iref_val = 10u` and `{iref_val}` the new ones. So the transient's settle_err_pct
  at tt carries about 1% (relative; 0.3 uV of the 0.8 V output) of numerical noise from a
  last-bit change in one source.

**The parameter moves iref** (`signoff sim signoff/core.toml bias_legs --corner tt --at
iref_val=9u,10u,11u`, extracted bias, 2026-12-25): the vbp diode's current ileg_ua 9.2458,
10.248, 11.247; vicm_v 1.0908, 1.0547, 1.0193 V; leg_ratio 0.12761 to 0.12764.

**Timings** (this machine, 8 cores shared with two other sessions, load 2 to 10): one step_fast
at tt took 84 s of ngspice with the extracted core and about 11 s on the schematic (-j 1; Magic's
extraction keeps every finger as a device, 413 in the ota). 200 mismatch samples of step_fast
with the extracted core are about 4.7 hours of one core a corner, so the mismatch sweeps run on
the schematic (--schematic), as the specification judges mismatch. Each sweep's own time is in
its section.

**Cores.** signoff's -j is SWEEP_J: 2 on a shared machine (the project's rule); each sweep's command above shows the -j it ran with (the runs of 2026-12-26 had the machine to themselves and ran with -j 5, beside a model-check at -j 2).

**Corners.** sf and fs carry no res and cap keys (signoff accepts a corner without them, and
then includes the kit's res_typical__cap_typical); ff_125 takes ff_cold's low resistors and
capacitors with 1.98 V and 125 C.

**Reading the iref sweep.** It runs 9 and 11 uA only; the figures at 10 uA at the four locked
corners are those of the sign-off run (`signoff run signoff/vensettle.toml`, the README's results
table). The power rows include iref's own current, which the benches draw from vdd.

**Left out, and why.**
- Mismatch with the extracted core: 200 samples of step_fast are about 4.7 hours of one core a
  corner (84 s a run), against 17 and 18 minutes a corner at -j 2 on the schematic (issue 7's runs);
  the specification judges mismatch on the schematic.
- iref at 9 and 11 uA runs the benches of the rows that iref moves (step_fast, step_lp,
  loop_fast, loop_lp, noise_fast, noise_lp, icm; their other rows are printed with them) at the
  four locked corners, not at sf, fs and ff_125, and not switches, cmfb_check, ota_dc,
  mode_change or inner_loops (inner_loops can't take the parameter, above).
- The offsets at ss_cold and ss_hot are fast mode only (the mismatch sweeps); low-power mode's
  offset is at tt only.
- The figures at 10 uA after the change were compared with the fixed 10 uA at tt only, for
  step_fast and loop_fast (above).

**The tree of the recorded runs** (2026-12-25, branch h_sweep): the benches as in commit 6589d74
(their iref_val lines are the same as main's at 0539b76), the cells and the sign-off
configuration as on main at 10ae111, sweep/vensettle_sweep.toml's corners and rows as in 6bf628e
(offset_lp's sample count 150 from 96ca017). Runs made from now on name their commit themselves.

**Closest to a limit in the mismatch sweeps** (read from the mismatch_ss_cold run's
values.csv): mismatch_cm at ss_cold, the worst of 200 samples is 59.80 mV against 60 (sample
193: output CM 0.8408 V, vcmc 58.8 mV below vcmref); the next are 51.7 mV (sample 49) and 44.9 mV
(sample 180), with a mean of 10.6 mV. The sign-off's 20 samples reach 30.4 mV there.

**The tracking split** (sweeps tracking_split and tracking_split_cut; benches/tracking_split.py).
The passive CMFB's capacitors carry no DC current, so once the CM has settled a load imbalance
can only go into devices whose current follows the output CM. At the four locked corners the
tracking pair took 94.9 to 97.4% of +-10% of the loads' current, the drivers 0.9 to 3.9%
(run tracking_split of 2026-12-25 22:43, extracted core, both modes). The pair's size shows in
the price more than in the share: a test of the patched-copy path, run through sweep.py's own
functions at tt with the planted fault's patch (tests/faults/tracking_third_width.patch, the pair
at a third of its width) standing in for the comparison's patch, 2026-12-25 22:37, extracted
core, gave a share of 95.4% at +10% (97.3% in the design), an output CM 110 mV above 0.9 V at
share 0 (13.2 mV) and 2.66 mV of output CM per 1% of mismatch (1.67 mV) in fast mode; 53.3 mV
(0.12 mV) and 1.47 mV per 1% (1.23 mV) in low power. So the comparison with the first cut's share
is to be read in the CM columns (output CM error, vcmc's departure, mV per 1%) and in the idle
share, as much as in the tracking pair's share. The remainder's resolution is about 0.1 uA (the
low-power rows at +-2% move by that much between neighbouring steps; the CM drift over a step's
last two cycles is at most 0.03 mV).
