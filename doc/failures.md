# Design failures

What failed while the first cut was built and while its review (findings FR-1 to FR-7) was
repaired, its cause and its fix. Figures name the run that made them: `signoff sim
signoff/vensettle.toml BENCH --corner C` (a bench at one corner), the same on a copy of the
netlists with the sizes of an attempt ("attempt run"), or the whole `signoff run
signoff/vensettle.toml`, all on 2026-12-25. Noise figures are at 125 C.

## OTA

- **Model bins.** First OTA netlists stopped with `Dsub is negative` (nfet_01v8, L = 1 um, 2 um
  fingers, nf = 2), and a sweep of the kit's models showed the current per finger of one device
  moving by 5 to 60% between nf = 1, nf = 2 and nf >= 4 at 1 to 2 um finger widths. Cause: the
  kit's binned models pick their bin by finger width and finger count. Fix: every matched MOS of the
  OTA and bias is drawn with 4 um fingers and nf >= 2 (checked: the same current per finger for
  nf = 2 to 8 at 4 um), and each mirror ratio is a ratio of finger counts.
- **Output CM off by 33 to 76 mV (first harness, fast mode).** Cause: the driver replica for the
  first-stage CM loop ran at VDS = VGS (0.6 V) against 0.9 V on the drivers, and the first-stage
  CM sense had only a 1.5:1 mirror to the load, so tail and mirror errors moved the first-stage
  output CM by 12 to 19 mV, which the second stage multiplied into the output CM. Fix: the replica's
  drain is held near the output CM by a follower (MRF/MRQ), the whole NMOS load follows the CM
  sense through a larger ratio, and the same replica sets vcmref in the bias. Departure after the
  fix: within 15 mV in both modes at the four corners (DC harness with an ideal CMFB).
- **PMOS split on vcmc dropped.** A small PMOS load on vcmc (the plan's "split") carried a fixed
  14 uA that did not scale with the mode: in low-power mode it was half the second-stage current
  and moved the output CM by 26 to 52 mV. A scaled PMOS steering pair instead had its source only
  0.1 V above the output, so it turned off at the top of the swing. Fix: the tracking transistors
  MTA/MTB alone carry the CM correction (90 uA, 1/2.7 of the stage). The plan's figure
  cmfb_share_pct (tracking transistor against the PMOS split alone) has no split to compare with.
- **Low-power first-stage CM collapse.** With the NMOS load moved to L = 2 um (for noise) the
  vbnc foot, a triode device whose drop falls with the 1/8 current, left the load with 0.09 V VDS in
  low-power mode; the first-stage CM loop ran out of range and the outputs went to 0.2 V
  (step_lp at tt, cm_err 132 mV, then 446 mV). Fix: the foot is two triode devices, and MSB shorts
  one of them in fast mode, so the load keeps 0.12 to 0.33 V VDS in both modes at every corner.
- **Noise: indirect compensation.** The first cut compensated from each output to its NMOS
  cascode's source (indirect). noise_fast at tt, 125 C: 548 uV (amplifier part 520 uV), against
  350 uV. The integrated output noise was led by the NMOS load (239 uV each) and the NMOS cascodes
  (165 uV each): with indirect compensation their noise currents reach the output through Cc at
  high frequency. Recorded attempts:
  1. plain Miller (Cc to the first-stage output), same sizes: amplifier noise 457 uV;
  2. the NMOS load in strong inversion (L = 2 um, 8 fingers): 376 uV with indirect, 347 uV plain
     Miller at 1 pF;
  3. Cc 2 pF with the first stage at 260 uA (gm1 1.4 mS) and the load of attempt 2: total 337 uV at
     tt, but 357 uV (fast) and 376 uV (low power) at ff_cold, 125 C, where the cap corner lowers Cs
     and the bandwidth is widest.
  Fix: plain Miller with Cc = 3.2 pF, the first stage at 260 uA and the NMOS load in strong
  inversion (fast mode; in low-power mode it is in weak inversion and still leads). With 2.8 pF
  noise_lp at ff_cold was 344 uV, and 354 uV once the CM sense devices were doubled (below). Plain Miller has a
  right-half-plane zero at gm2/Cc; it scales with the mode, like the crossover, and the phase margin
  stays above 60 deg at every corner in both modes (loop benches).
- **Planted fault not caught (first cut).** The plan's planted fault, the Miller capacitors at a
  quarter of their value, left pm_dm_fast at 68 deg (tt), 87 deg (ss_cold), 73 deg (ss_hot) and
  61.5 deg (ff_cold) on the indirectly compensated first cut (loop_fast on a patched copy): no row
  caught it. On the final plain-Miller OTA the same slip gives 52 deg (tt), 63 deg (ss_cold),
  56 deg (ss_hot) and 49 deg (ff_cold) (whole run, faults check), so the planted fault is the
  plan's quarter value.
- **Noise against output-CM accuracy.** With the tracking transistors as strong as the drivers (8 +
  8 fingers) the output CM under mismatch improved from 59.5 mV to 25 mV (mismatch_cm, worst of 20
  samples at ss_cold and ss_hot), but the tracking transistors' own noise lifted noise_fast to
  351 uV and noise_lp to 368 uV at ff_cold, 125 C (whole run). 9 + 7 fingers: 345 and 368 uV; 10 + 6
  with twice-wider CM sense devices: 337 and 358 uV (those two runs had 32-finger PMOS cascodes,
  which also added noise). Kept: 10 + 6 fingers, CM sense devices of 4 fingers a side (mismatch_cm
  59.5 mV with 2, 28.8 mV with 4) and Cc raised from 2.8 to 3.2 pF to pay for the 10 uV of
  low-power noise that the wider sense devices cost at ff_cold: 344 uV there (whole run).
- **Longer CM sense devices.** MCA/MCB/MCR at 4 um / 1 um (to cut their mismatch) slowed the
  first-stage CM loop: nominal output CM error 38 mV and up to 164 mV under mismatch at ss_cold,
  with settling errors of 0.2%. Not used.

## Benches

- **Loop bench phase margin above 180 deg.** With the Miller capacitors wired to the other side
  (a positive inner loop), loop_fast printed pm_dm_deg = 286 deg, a pass. Cause: the margin was
  180 deg plus the continuous phase at crossover, which had risen to +106 deg. Fix: the phase at
  crossover is taken in (-360, 0] before the margin is formed; the same slip now prints -74 deg.
- **Held-phase operating point.** loop_fast at tt printed an input CM of 0.57 V against 0.99 V in
  the step bench, and noise_fast at 125 C had its outputs at the rail. Causes: in p2 the bottom
  plates bp/bn are joined only to each other, so their level came from junction leakage; and the
  plan's 1 Tohm DC paths are weaker than the off switches' leakage at 125 C. Fix: bp/bn get a
  path to the input CM, and all paths are 5 to 50 Mohm, with corners at 16 kHz or below, more than
  300 times under the lowest loop crossover.
- **cm_startup_cycles never reached.** With the first OTA the output CM sat 14 mV from 0.9 V, so
  the start-up figure (within 5 mV of 0.9 V) read 42, all cycles. After the CM fixes above it
  reads 13 (fast) and 14 (low power) at tt.
- **Bias supply current 152 uA.** bias_legs at tt (`signoff sim signoff/core.toml bias_legs`)
  first printed isupply_ua = 152 (fast) against the 55 uA of the design (two 10 uA branches, MPR's
  30 uA, two 2.5 uA sinks). Cause: the bench's measuring devices (the copies of MPD and MPC, the
  13-finger cascode fixture) were fed from the cell's own vdd source. Fix: they have their own
  supply; isupply_ua reads 55.9 (fast) and 11.9 uA (low power).

## Loops inside the cells (issue 6, FR-3)

Figures from `signoff sim signoff/vensettle.toml inner_loops --corner tt,ss_cold,ss_hot,ff_cold
--samples 0 -j 2` of 2026-12-25 (schematic), unless a debug run is named: a copy of that bench's
deck at the corner named with one change (kept in the run folder, not committed).

- **Bias replica loop under 45 deg.** The follower loop in the bias (vcmref -> MDR -> rdb -> MRFB ->
  vcmref) has 37.4 deg (low power) and 42.7 deg (fast) at ss_cold, and at most 47.3 deg at any
  corner (rows pm_bias_rep_fast/_lp, 45 deg); its twin in the OTA has 71.8 to 77.1 deg. Cause: two
  low poles together (both near 2 MHz in low power at ss_cold, under 30 dB of DC loop gain): vcmref,
  where CDR (1 pF) sits behind MRFB, whose only current is MRQB's small one, and rdb. Debug runs at
  ss_cold (fast / low power): CDR removed 76.3 / 72.2 deg; 0.2 pF from rdb to vcmref 75.3 / 70.3
  deg; 0.2 to 1 pF from rdb to ground 32 to 37 deg (worse); CDR 4 pF 40.6 / 35.2 deg, 10 pF 47.8 /
  41.4 deg; MRQB at L = 4 um 35.8 / 32.7 deg. A 10 nA current step into rdb rings as a loop of 36 to
  46 deg (logarithmic decrement, seven of the eight corner-mode pairs, within 1.6 deg of the loop
  gain's margin; ss_hot low power has no undershoot to read). Fix: CDR removed, which makes the loop
  its OTA twin's (inner_loops: 72.2 to 79.6 deg at every corner in both modes). vcmref loads only
  the CMFB's refresh caps in p1; without CDR the stage's figures stayed the same (attempt runs:
  step_fast's output CM and vcmc departure at tt and ff_cold, and mode_change's first samples at
  every corner, equal to the fourth digit).
- **The local CM loop's DC sign reads +1.** inner_loops prints s1cm_dc_sign = +1 at every corner in
  both modes, with 34 to 40 dB of DC loop gain and 80.6 to 94.5 deg of phase margin. Cause: with the
  local loop broken, the first stage's CM is left to a positive outer path: o1 CM -> second stage ->
  output CM -> Cf -> summing-node CM -> the pair's tail node -> the tail's output conductance -> o1
  CM. The broken circuit then has a right-half-plane pole (near 0.7 MHz at tt, fast) and the return
  ratio is negative at DC; the closed loop is stable (the phase rises from 180 deg and crosses at
  263.6, one counter-clockwise encirclement for the one right-half-plane pole). Debug runs at tt,
  fast: the tail MT as an ideal 260 uA source gives 50.6 dB, sign -1, about 96 deg; the summing
  nodes' CM pinned to vicm gives 52.4 dB, sign -1, 88.9 deg. Kept: the local loop must stay stronger
  than that path, and s1cm_dc_db (34 to 40 dB) is that gain margin; the phase margin rows hold the
  rest.
- **A voltage step in the gate probe is no closed-loop step.** A 1 mV step in the bias_rep probe's
  series source moved rdb at once by 0.88 of the step and overshot by 3.6 to 5.4%, which read as a
  loop of far more margin. Cause: at high frequency the step divides between the capacitances on the
  two sides of the probe, which the voltage injection alone does not separate (Middlebrook's current
  injection does). Fix: the time-domain cross-check steps the probe's current source.

## Sampler and CMFB (from their first cut)

- switches bench, first run at tt: ngspice stopped with 'RHS ... invalid' on the lines that pick
  the worse of the p and n sides. Cause: inside a .control block `>` and `<=` are read as output
  redirection. Fix: the comparison operators gt, le, ge.
- Two `signoff sim` runs started at once collided on one output folder. Fix: each parallel run
  gets its own `--out` folder.
- First TG sizes came from unit-width DC sweeps with the kit's `.lib ... ss` section; the switches
  bench (signoff's ss corner: res and cap high) measured the input TG at 1.58 kohm worst at
  ss_cold against a 2.0 kohm estimate. The schematic's notes quote the bench's figures.

## The first cut's review (FR-1, FR-2, FR-4)

- **noise_lp over 350 uV once the sampled part is kT/C (FR-1).** With the sampled part counted as
  2kT(Cs+Cf+Cin)/Cf^2 from the capacitances measured at the corner, the first cut (with the PMOS
  cascodes of FR-4 below) read 356.9 uV in low-power mode at ff_cold (sampled 197.6, amplifier
  297.3) and 342.3 uV in fast mode (attempt runs, noise_* at ff_cold). Cause: the held-p1 .noise had
  counted 179 uV for the sampled part, and the cap-low corner takes Cf to 0.895 pF. Attempts:
  1. sampling units 0.5 -> 0.6 pF and Cc 3.2 -> 3.6 pF: 337.0 uV (low power), 321.9 uV (fast);
     settle_fast at ss_hot 0.0139 -> 0.0175%;
  2. with it, NMOS cascodes of 8 fingers (headroom for the load, FR-4): 358.2 uV. In low-power mode
     at ff, 125 C the drivers carried 13 of 34 uA and the tracking transistors the rest, so gm2 fell
     and the tracking devices' noise rose;
  3. the CM mirror diode MCD cascoded like the load, to match its VDS: 416 uV. Cause of 2 and 3,
     found from the operating points: the CM sense devices MCA/MCR sat at VDS 0.04 V (triode) at
     ff, 125 C, their sources one LVT VSG above the first stage's 0.40 V output and their drains one
     regular-Vt diode VGS (0.57 V) up, so the first stage's CM target moved with small drain
     differences;
  4. LVT load and diodes (lower VGS, same W/L): 316.3 uV low power, but 335.2 uV fast, where MCT's
     channel-length modulation (VDS 1.1 V against the main tail's 0.3 V, 15% more current) with the
     sense pair still in triode left the drivers 111 of 262 uA;
  5. the sense devices' bulk on vdd: the body effect lifts their sources most where they are lowest
     (ff, 125 C: 0.29 to 0.33 V of VDS, saturated) and least at ss, -40 C, where MCT keeps 90 mV
     over Vdsat: 306.4 uV low power, 325.1 uV fast.
  Fix: 1, 2, 4 and 5 together (the diode's cascode of 3 dropped). Whole run: noise_fast 326.5 uV,
  noise_lp 306.6 uV at ff_cold, the worst corner.
- **Two samples lost after a change of lp (FR-2).** mode_change at tt: the output CM 92, 62, 43 mV
  off after fast -> low power and 96, 67, 48 mV after low power -> fast (attempt run, sizes of
  FR-1). Cause: vcmref (the replica of the drivers) moves 110 mV with the mode and the sense caps
  hold vcmc's old offset; a refresh of 0.125 pF against 0.25 pF takes back a third a cycle. The
  replicas at one current density in both modes would cost about 15 uA of low-power current (the
  replica needs 15 uA a finger), which power_lp (0.231 of 0.25 mW) has not. Fix: sense 0.1 pF and
  refresh 0.3 pF (a cycle leaves a quarter; the output load in p2 stays 0.4 pF a side): no sample
  lost at any corner, worst first sample 57.5 mV of CM (ss_hot, to low power).
- **DC gain at ss_hot (FR-4).** 70.1 dB at +-0.4 V a side. Cause: the first stage's PMOS side, the
  cascode's gm/gds of 9.7 (L 0.5 um, VDS 0.33 V) over the pair's gds of 89 uS: 109 kohm against
  293 kohm on the NMOS side. Fix: PMOS cascodes at L 1 um, W doubled (same Vdsat): 73.5 dB; with
  the NMOS cascodes of 8 fingers (MNL 102 mV over saturation at ss_hot, was 41 mV): 78.1 dB
  (whole run). Phase margin unchanged (70.0 deg at ff_cold).
- **Input CM window.** With the PMOS cascodes at L 1 um the operating input CM sat 60 mV above
  the window's lower edge at ss_cold (80 mV in the first cut). vicm 60 mV higher (RX 300 -> 248 um):
  90 mV at ss_cold, 100 mV at ss_hot, 80 mV at ff_cold. Raising vbpc as well (for MU2's 0.15 V)
  lifted the lower edge more than vicm and was undone; MU2 is in weak inversion there with a Vdsat
  of 43 mV, so 0.15 V keeps it saturated.
- **Gain error 0.53% at ss_hot after vicm was raised.** The summing nodes sat 1.1 mV apart, with the
  input's sign, at the end of p1: the p1e switches (4 um NMOS, 2 um PMOS) at 0.92 V, mid-rail at
  1.62 V, reach 6 to 10 kohm, and with Cs 2.4 pF the sampling did not settle in 120 ns. The plan's
  switch budgets named the input TG only. Fix: p1e switches 10 um each (worst 2.2 kohm, sampling
  tau 7.4 ns at ss_cold with Cs 2.4 pF, row tg_sampling_tau): gain_err_fast 0.034% at ss_hot, and 0.023% at
  ss_cold, where the first cut had 0.049% from the same residue.
- **Low-power settling at 0.5 us (stretch).** settle_lp_500ns is 0.058% at ss_hot (the first cut
  0.042%): the larger Cc and sampling caps that noise needed slow the low-power loop. A stretch
  row: printed, it gates nothing; more low-power bandwidth would cost low-power current.

## Layout (layout/core.tcl)

- **vcmc shorted to vdd (first cmfb cut).** `signoff extract signoff/core.toml cmfb` stopped with
  "the ports vcmc and vdd are shorted", while Magic's DRC was clean (a metal1 track lying on a
  metal1 ring is legal geometry). Cause: the channel's top track (vcmc) lay on the n+ ring's bottom
  side, because the rows' heights were fixed numbers. Fix: the PMOS row's height follows from the
  channel's six tracks (yp = t0 + 4.4, the ring 0.6 um above the last track).
- **Guard ring corners.** The kit's guard_ring with mcon strips on all four sides (viagl, viagr,
  viagt, viagb) failed Magic's full rules at every corner, where the strips meet: mcon spacing
  (mcon.2) and metal1 width (met1.1). Fix: metal1 on the top and bottom sides only; li joins all
  four sides.
- **Bias resistors read back as res_generic_po.** `signoff extract signoff/core.toml bias`: "res_generic_po:
  2 in the layout, 0 in the schematic; res_high_po: 0 in the layout, 2 in the schematic", with
  Magic's own DRC clean. Cause: Magic writes a kit resistor that sits in a subcell without its RPM
  layer (86/20; only a sliver at the parent's level), and reading the GDS back makes
  poly-with-resistor-marker but no RPM a generic poly resistor. Fix: `res` flattens each placed
  resistor into the cell (`flatten -doinplace`); both then extract as res_high_po_0p69.
- **Bias cap top plates open.** The same extraction: "port vicm lacks 1 cap_mim_m3_1 top plate"
  (also vbpc, vbnc). Cause: a cap-band track had no terminal in its band, so `strap` drew it only
  around the net's spine, and the riser to the plate stood beside it. Fix: the track reaches the
  riser's x (`track`'s reach list).
- **MIM spacing to unrelated metal3 (capm.11, 1.34 um).** Magic's full rules, 492 errors on the
  first bias cut: risers in the channel between two caps 0.65 um from a plate, a bottom plate's
  metal3 0.9 um from its neighbour's plate, and a via3 placed 1.34 um below its plate whose metal3
  pad then lies 1.12 um from it. Fix: risers at least 1.53 um from any plate, plates 1.6 um or
  more apart where a bottom plate faces another cap, each top plate's via3 2 um from its plate.
- **Integer widths in `row`.** A W written as 1 put the via1 of a W 1 device at its diffusion's
  centre (`row` halves W in Tcl's expr, where 1 / 2 is 0), 0.01 um from the gate strap's metal2
  (met2.2, MIP). Fix: every W is written as a decimal (1.0); `row` itself now halves in floating
  point, which leaves the drawn cells unchanged (KLayout's layout compare of cmfb and bias).
- **A port label off its metal.** The vss label placed on the spine's x at the ring's height,
  where there was no metal1, gave Magic a metal1 island the size of the label (met1.6, minimum
  area). Fix: the label sits on the ring's metal1.
- **N-well spacing (nwell.2a, 1.27 um)** between MA's own n-well (xn) and the vdd well: the rings
  were 1.7 um apart. Fix: 4.8 um between MA's last column and the PMOS row's first.
- **Cascode gates off by half a gate length (ota, met1.2).** The first ota cut had 472 Magic
  metal1 spacing errors along the PMOS cascode row (L 1 um): each gate strap's via1 sat on its
  gate's edge, 0.01 um from the kit's gate contact metal1. Cause: L written as 1, and `row`
  places the kit cell at `$l / 2`, which Tcl's expr takes as 1 / 2 = 0, so the row lay 0.5 um
  right of its straps (the trap of the bias's integer widths, here in L). Fix: L written 1.0.
- **Dummies kept by LVS (ota).** The first extraction of the ota: "nfet_01v8_lvt: 16 in the
  layout, 12 in the schematic ... port outp also has 2 nfet_01v8_lvt source/drain". Cause: the
  rows ended on a drain (outp, d1a, xa, vcmn, sc), so each end dummy sat on that drain with its
  gate on the supply; signoff drops a dummy only when its drain, gate and source are one net.
  Fix: every row with dummies has its fingers in pairs round a source column (AABBBBAA ...), so
  it ends on vss, vdd or the tail s, and each dummy's gate is on that net; rows with no source in
  common (CM sense, cascodes, MRF) have none.
- **A riser's stops 0.5 um apart (ota, met3.2 and met2.2).** The tail's riser stopped on the
  dummies' gate track and on the ring line 0.5 um above it: the two via2 pads are wider than the
  metal3 between them, leaving notches under 0.3 um; and the inn track's via, 0.5 um below the
  ring line, came 0.13 um from the via of a tail-transistor strap landing on that line (met2.2).
  Fix: the riser stops at the gate track, three metal2 links at x = 0, +-0.79 (where no strap
  lands on the ring line) carry the tail current up to it, and inp/inn lie 1 um from the line.
- **o1a/o1b and outp/outn unequal (ota extraction).** First cut: o1a 250.0 / o1b 246.0 fF and
  outp 262.4 / outn 272.1 fF of wiring. Cause: in each channel one of a pair of tracks had the
  other as its neighbour and a vdd line (ring or riser) on its far side, the other a bias or
  row. Fix: channels ordered d1a o1a o1b d1b (and likewise), the outer track 1 um from a vdd
  ring line, MRF's vdd riser 4.7 um from outn's: 250.7 / 248.3 fF and 264.6 / 268.1 fF
  (`signoff extract signoff/core.toml ota`).
- **The redraw for issue 11's common-mode sizes (OTA and bias).** Met while drawing, each from
  `make layout` and `signoff extract signoff/core.toml CELL` of 2026-12-25:
  - *MRSP on the cascode row.* The ota failed Magic's full rules at x 44.8 to 45.6 (licon.1,
    licon.14, diff/tap.1, met1.2, li.3, "can't abut or partially overlap between subcells"): MRSP
    was placed by the cascode row's end read as +-43.86 um, where the row with its four breaks
    ends at +-46.44. Fix: MRSP at 47.4, the cascode ring from -47.35 to 48.95.
  - *Risers 0.6 um apart (met3.2).* The vdd riser from the cascode ring to the vdd ring at
    +-46.1 and the outp/outn risers at +-46.7: their via2 pads closer than 0.3 um. Fix: the vdd
    riser and links on the ring's own line, +-45.95.
  - *A substrate tap too far (LU.2).* With two load rows the NMOS block grew to 37 um, and N2b's
    n+ lay 15 to 20 um from the p+ ring. Fix: C15's vss track is also a p+ tap strip.
  - *Dummies floating (LVS, DRC clean).* "nfet_01v8_lvt: 16 in the layout, 14 in the schematic
    ... unmatched nets of the layout": the end dummies of N2a (right) and N2b (left) had no via1
    on their stubs. Cause: N2a and N2b were centred at -+3.29/4 um (half a pitch apart), off the
    5 nm grid, and the via boxes at those columns rounded to 0.255 um, too small for the kit's
    via1, which then draws none. Fix: the rows centred at -0.825 and +0.82 um, on the grid and
    still half a pitch apart.
  - *RZRDB's length.* A res_high_po_0p69 folded once extracts as 2 l + 0.99 um on the 10 nm
    grid: l 9.39 gave 19.77 um; l 9.505, off that grid, gave 20.235 um (also in a cell of its
    own). Fix: l 9.5, 19.99 um, for RZRDB and RZRD.

## Extraction and the stage (signoff/vensettle.toml with the drawn core)

- **Rows judged on the extraction.** The whole run with ota, cmfb and bias extracted (capacitance)
  and the sampler on its schematic meets every row it met on the schematic; the extraction cost
  little: settle_fast at ss_hot 0.0138 -> 0.0157%, settle_lp at ss_cold 0.0054 -> 0.0065%; the
  differential phase margins rose by 0.3 to 0.5 deg (69.3 deg worst, ff_cold), since the extracted
  Miller caps carry Magic's metal4-over-MIM overlap on top of the kit's capacitance (about 4.5%,
  159 fF a side, listed in signoff/pending); the OTA's replica loop lost most, 71.8 -> 63.9 deg in
  low-power mode at ss_cold (schematic against extracted whole runs, 2026-12-25). Its nodes are rd
  and vr1 only, and the extraction adds 33 fF of wiring to rd and 51 fF to vr1 (core run's ota
  netlist). Kept: 63.9 deg against the row's 45; the fix, if a later change needs the margin, is
  MRF drawn beside MRN and MRQ, which shortens both straps.
- **Run time.** The spec check took 1385 s extracted against 278 s on the schematic (whole runs,
  5 and 3 parallel jobs on a shared machine). Cause: Magic extracts every finger as a device of its
  own, 413 in the ota against 29 lines in its schematic (LVS merges them; the simulation does not),
  and step_fast's 40 mismatch samples simulate them all. Kept: `make test` took 969 s in `.ci/run`
  on a clean clone (8 cores, 2026-12-25), inside CI's 30 minutes.
- **Planted fault no longer caught.** The plan's circuit fault, the Miller caps at a quarter on the
  OTA's sheet, left pm_dm_fast passing once the OTA was simulated from its layout (the layout
  still had the full caps). A quarter-size cap in the layout too is no longer one slip: the
  bottom-plate risers miss the smaller plate and LVS fails ("port outp lacks 1 cap_mim_m3_1 bottom
  plate"). Fix: circuit fault 1 moved to the part still simulated from its schematic, with the slip
  this issue met: the sampler's p1e switches at the first cut's 4 and 2 um. On a patched copy,
  gain_err_fast reads 0.50% at ss_hot (0.052% ss_cold, 0.014% tt and ff_cold; signoff sim of
  step_fast, extracted core), against 0.3%. A Cc slip in the layout alone is an LVS catch, the
  layout fault's kind.
- **settle_fast on the redrawn core (issue 11): vr1f.** With the common-mode path redrawn, the
  extracted core gave settle_fast 0.0163% at tt and 0.0256% at ss_hot against 0.0043% and 0.0026% on
  the schematic (`signoff sim signoff/vensettle.toml step_fast`, 2026-12-25): met, but far from the
  schematic. Cause, found by removing capacitors from the ota's extracted netlist in copies of the
  tt run folder's deck, run by hand with its start-up file: without any of the ota's wiring
  capacitance 0.0043%; the net is vr1f, MCR's gate, which MRI feeds through about 150 kohm, so that
  what couples into it moves the first stage's CM reference. Its riser ran 0.8 um from o1a's and its
  C10 track beside o1b's (18 fF to o1a/o1b); with those moved it still had 15 fF to sc and 8 fF to
  vcmn, MCR's own source and drain beside its gates. Capacitance to a quiet net helps instead (the
  schematic with 48.7 fF from vr1f to vss: 0.0013% at tt). Fix in the drawing: vr1f's riser 4.6 um
  from o1a's, beside vdd's, and its track between two vdd shields: 6 fF to o1a/o1b, 7 fF to sc, 8 fF
  to vcmn, 30 fF to vdd; settle_fast 0.0117% at tt, 0.0184% at ss_hot (signoff sim of inner_loops
  and the loop, step and noise benches at the four locked corners on the extracted core,
  2026-12-25). Of the rest, the Miller MIMs' metal4-over-metal3 overlap that Magic adds (listed in
  signoff/pending as a tool row) is a part: without it 0.0086% at tt and 0.0085% at ss_hot (deck
  copies); without it and without vr1f's coupling, 0.0045% at tt (on the extraction with one
  shield). Kept: what is left is MCR's own fringe and the tool's overlap; a capacitor from vr1f to
  vss is a change of the circuit, not of the drawing, and was not tried on the other rows.

## The model (model/vensettle_model.py, bench model; issue 7)

Each attempt below is a run of `signoff sim signoff/vensettle.toml model --corner tt` of
2026-12-25 (core extracted, sampler schematic), the model against one transistor step a mode.

- **Two poles gave an overshoot the transistors do not have.** The loop fitted as T0/((1 + s/p1)
  (1 + s/p2)) with the crossover (15.4 MHz) and phase margin (70.3 deg) met overshot by 0.8% at
  30 ns; the transistor step rises monotonically. Cause: the measured loop gain falls at 20 dB a
  decade through its crossover and beyond (|T| f constant within 1% from 100 kHz to 30 MHz) while
  its phase lags 20 deg more at 15 MHz, 58 deg at 50 MHz: excess phase with no loss of gain, the
  Miller capacitor's right-half-plane zero with a pole beside it. A two-pole fit takes the lag as a
  roll-off. Fix: T0/(1 + s/p1) x (1 - s/z)/(1 + s/z), z from the phase margin (88 MHz fast, 19 MHz
  low power); it also gives the output's first dip the wrong way (the transistors: -0.09 V at
  1 ns).
- **Cs from 1 MHz impedances was 1 to 5% off.** Cs as v(sp,sn)/v(bp,bn) times Cs + Cf + Cin read
  2.297 pF in fast mode and 2.392 pF in low power; with the complex admittance and the residual
  output voltage taken out, 2.396 pF in both, but Cs/Cf = 1.976 still left the model's gain error
  at 1.2% against the transistors' 0.013%. Cause: a ratio of two measured capacitances, each
  carrying its own 0.5 to 1% of switch and OTA terms, can't give a gain to 1e-4. Fix: the sampler
  alone with an ideal amplifier (gain 1e6) in the mode's timing, ten input levels: its charge
  transfer F_s (gain 2.00001, every parasitic in) is the loop's target. Model gain error 0.0134%
  against 0.0135% (fast), 0.0109% against 0.0115% (low power).
- **The slew rates were the charge step's kick.** The largest rate of each side in the held-p2
  charge step read 113 to 129 V/us in both modes (low power has an eighth of the current). Cause:
  the 0.5 ns charge pulse moves the outputs through Cf before the OTA acts. Fix: each side's
  largest rate while it is 10% to 70% of its way: 28.8 to 30.2 V/us fast, 3.7 to 4.9 V/us low
  power.
- **The held output drained.** In the held-p2 charge step the output crept by 1.3 mV a
  microsecond. Cause: the DC paths across Cf (10 Mohm) carry 40 nA at 0.4 V a side. Fix: with each
  charge step a DC current of 0.2 V Cs/Cf over rdcf into the summing nodes, what the path carries at
  the new output.
- **The transistors' tail is 2.7 times the model's.** The model's error at 110 ns is -0.00082% of
  FS, the transistors' -0.0022% (fast); low power -0.00014 against -0.00047%. Both tails decay
  with the CM loop (18 ns in the transistors, 16 ns in the model's CM pole from the held step's CM
  recovery) after the output CM dips 37 mV while the outputs slew (the drivers' square law; the
  model's kappa meets the dip of the held step). Cause: the model's CM-to-DM conversion, k_cd =
  -0.058 at +-FS (a CM current's DM share at 1 MHz with both loops closed, times 1 + T_dm), carries
  the CM error's DM share at a small signal; in the transistor step the DM error is 0.13 of the CM
  error from 50 ns on. First tried: k_cd read at the CM crossover with both loops closed (-0.044,
  outside the DM loop): 0.00049% at 110 ns. Kept then: the agreement is 0.0014% of FS at tt against
  the row's 0.02%; the missing share is stated in the datasheet's model section. Fixed by issue 11
  (section below): the large-signal share k_ls.
- **Second planted fault: the vcmc track missed its riser.** The first patch kept the tracking
  fingers on one side of the centre; the vcmc gate track then ran from the first stub to the last
  and no longer crossed x = 0, where the vcmc riser lands, and LVS failed ("port vcmc lacks 2
  nfet_01v8_lvt gate"). Fix: one pair of tracking fingers kept on each side of the centre; LVS
  matches on the patched copy.
- **The model's gain error is half the transistors' at ss_cold.** Whole run of 2026-12-25 16:21
  (`signoff run signoff/vensettle.toml`, SIGNOFF PASS): model 0.0123% against 0.0246% at ss_cold;
  tt 0.0134 against 0.0135%, ss_hot 0.0346 against 0.0340%, ff_cold 0.0122 against 0.0131%.
  Cause: the output reset in p1 is not complete at ss_cold. In that run's transistor step
  (model bench, step_fast.dat) the differential output 5 ns before p1e opens is -127 uV in the
  +FS cycle and +128 uV in the -FS cycle (0.1 uV at tt): 1.6e-4 of the previous sample stays on
  Cf, and since each sample follows one of the opposite sign, it reads as gain error. The model
  has no memory of the previous sample (its sampler run uses an ideal amplifier, which leaves no
  residue), and its settling error is unaffected (v_final carries the same residue). Kept: a
  datasheet note; the plan's budget for the residue is 1e-4 of FS (160 uV).

## The output CM under mismatch (issue 11, RR-1 and RR-2)

The attempts below were simulated on copies of the netlists with one change each ("attempt runs",
2026-12-25, not committed): a held-p2 operating point of the whole stage (benches/held_p2.inc with
the CMFB's DC path, so that the output CM error equals vcmc's departure from vcmref) with
signoff's mismatch scheme (MC_MM_SWITCH=1, `.option seed=k`, seeds 1 to 100 unless said), and
`signoff sim signoff/vensettle.toml ... --schematic` for the benches. The held-p2 point reproduces
the review's cases: seed 4 gives 53 mV held against 75 mV in step_lp, seed 193 520 mV against
417 mV (low power, ss_cold, first cut). Sd is over the samples; "contributes" is a least-squares
split of the error over each device's threshold shift (the shift read from its operating point,
seed against nominal; 150 to 200 seeds, residual under 0.8 mV).

- **The first cut lost its output CM in low power (RR-1) and had no margin in fast mode (RR-2).**
  First cut, low power, ss_cold: sd 44 mV over seeds 1 to 20, 49, 180, 193; the tracking pair's
  share 0.29 and gm_t / gm2 0.42 nominal; the first stage's CM 8.2 mV above the replica's target
  without mismatch. Cause: the output CM error is dI / gm_t; the drivers sit in weak inversion,
  so the first stage's CM offset raises their current exponentially, and the tracking pair (6 of
  16 fingers) could not take it; the largest contributors were the CM sense trio (MCA 7.8 mV, MCR
  7.1 mV), MCD (7.1), MRN (6.7), MRP (5.7) and MCT (5.2). Fix: the sizes below (the design of
  record in the schematics' notes).
- **A larger tracking share alone was not enough.** Drivers and tracking transistors at 8 and 8
  fingers (the load unchanged): share 0.43 and gm_t / gm2 0.78 at ss_cold, low power; sd 15.3 mV,
  worst 60 mV (43 seeds). With the sense trio at six times its area as well: sd 10.1 mV, worst
  32.8 mV; the first stage's CM offset still had a 4.7 mV sd, now led by the current ratios that
  the CM loop compares (MCD against MNL 2.5 mV, MCT against MT 2.2 mV) rather than by the trio.
- **An error amplifier on the tracking gate was dropped.** A five-transistor LVT PMOS amplifier
  between vcmc and the tracking gates (its tail from vbp, so scaled by lp), with the gates also fed
  from vcmc through a 1 pF MIM for the fast path, cut the held-p2 error to sd 1.8 mV (worst 7.3 mV,
  both modes, ss_cold) with 2.6 to 4.7 mV of systematic offset (the pair's drains sit 0.15 V apart).
  Its slow path met its bar (DC gain 48 to 55, pole 5.5 to 25 kHz: gain-bandwidth 0.18 of the CM
  crossover). But in the switched stage (step_lp, ss_cold) the output CM came to rest at 1.02 V in
  p2 and 0.16 V in p1, the outputs clipped (settle_lp 35%), and mode_change lost 7 samples. Cause:
  an integrator on vcmc nulls the cycle's average of vcmc - vcmref, which contains p1 and the CM
  dip while the outputs slew (0.3 V at ss_cold, low power), not the value at the sampling instant;
  and its weak-inversion pair saturates on that dip, so it balances a weighted sign, not a mean.
- **Composite diodes drift with the corner.** MCD as three series devices (3 x 6 fingers of 4/2 um,
  nine times the area) under a cascode: the vcmn mirror ratio spread 4.5% over the locked corners
  and modes, against 0.5% for one device under the same cascode. An MCD of L 4 um against the
  load's L 2 um gave a 30% ratio error (vcmc departure 425 mV at ss_cold, low power). Kept: one
  device, the load and the diode at the same L (3 um), the diode under a cascode (MCDC).
- **A longer load slowed the local CM loop.** The load and MCD at L 4 um (4.5 times the gate on
  vcmn): pm_s1cm_fast 41.6 deg at ff_cold and settle_fast 0.112% at ss_hot. L 3 um: 55.1 deg and
  0.0043%.
- **The tail at L 1 um changed the mode ratio.** MT and MCT at L 1 um (W/L kept, four times the
  area): the tail carried 32% less current in fast mode than at L 0.5 um, and the L 1 um devices
  against the L 0.5 um bias diode gave 16% less in low power than an eighth of that
  (settle_lp_500ns 0.26%). Kept: L 0.5 um; MT 50 and MCT 12 fingers put the first stage's CM
  within -7 to +3 mV of its target over the locked corners.
- **A stack of short devices is weaker than one.** The replica MRN as 3 series x 6 fingers
  (W/L of two fingers, nine times the area) set vr1 5 to 15 mV high (the tracking share 0.37 at
  ss_cold, low power). 3 x 7: within 2 mV of the single device at every corner in fast mode.
- **The composite replicas' loops lost their margin.** With MRN and MDR as composites (ten times
  the gate) the replica follower loops had 41.8 deg (ota_rep, low power, ss_cold) and 48 deg
  (bias_rep). A wider follower load (MRQ 4 um) made it worse (35.7 deg), 0.5 pF at rd alone gave
  41 to 45 deg. Fix: a lead-lag network at rd and rdb (10 kohm of res_high_po and 1 pF), and MCR's
  larger gate fed through a triode MOS (MRI, about 150 kohm): 67 to 103 deg.
- **The tracking pair's noise.** With gm_t 1.2 to 1.5 times gm2, noise_fast read 346.8 uV at
  ff_cold, 125 C (Cc 3.6 pF, schematic). Cc 4.0 pF and the load at L 3 um: 330.8 uV; Cc 4.4 pF gave
  336 uV but settle_lp_500ns 0.10%.
- **Low-power power.** The load at 54 fingers with 8 driver and 10 tracking fingers gave power_lp
  0.2438 mW at tt (of 0.25). 48 fingers with 7 and 9: pm_dm_lp 62.5 deg and noise_lp 340.6 uV. Kept:
  51 fingers with 8 and 9, and the tail at 50 fingers: 129.8 uA held at tt in low power.
- **A smaller sense tail cost the local loop.** MCT 8 fingers with MCD at two fingers:
  pm_s1cm_fast 48.2 deg at ff_cold. Not used.

- **A slow tail at the hot skew corners (Cc 4.0 pF back to 3.6 pF).** make sweep's skew corners
  (2026-12-26 02:10, extracted core) gave settle_fast 0.047% at fs, 1.62 V, 125 C (limit 0.05;
  the first cut: 0.017% there, signoff sim of its tree at 0e35e2b), 0.029% at ff, 125 C and 0.022%
  at sf, 125 C. The error after 60 ns decays with a time constant near 19 ns while the output CM,
  down 22 mV at 30 ns, recovers: the CM loop's recovery, turned into DM. On the schematic at seven
  corners (fs, 1.62 V, 125 C first): 0.031% with the design; MCR's gate straight on vr1 (MRI
  removed) 0.0008% there but 0.018% at ss_hot; MRI at L 2 or 4 um 0.039 and 0.031% (sf, 125 C);
  200 fF on vr1f 0.017%; Cc 3.6 pF 0.011% (worst 0.0144% at sf, 125 C); Cc 3.6 pF with 200 fF on
  vr1f 0.0121%. Kept: Cc 3.6 pF (noise_fast 336, noise_lp 339 uV at ff_cold, 125 C on the
  schematic, the load at L 3 um paying for it). In the layout the smaller plates at the old gap
  missed the output risers (LVS: "port outp lacks 1 cap_mim_m3_1 bottom plate"): the plates keep
  their outer edges at +-46.9 um and the gap between them grows.
- **CI's time with the larger core.** The first whole run with the new sizes took 36.7 minutes
  (`signoff run signoff/vensettle.toml -j 6` of 2026-12-26 00:27, on a machine shared with two
  other workers) against CI's 30: the extracted OTA has more fingers (step_fast 112 s a run against
  84 s before), and the over-range benches and the rows of this issue came with it. Fix: the step
  benches measure after 20 (fast) and 12 (low power) start-up cycles instead of 40, mode_change
  after 16 instead of 30, the over-range benches after 16 and 12 with 4 watched samples; each prints
  how far the output CM moved over the last two start-up cycles, and rows hold it under 1 mV
  (step_settled_*, mismatch_lp_settled; the over-range figure is not measured when it is not).
  Figures at tt and ss_hot moved by under 3% (signoff sim of 2026-12-26 01:06 against the whole run
  of 00:27); step_fast takes 69 s a run, step_lp 48 s. The cm_startup rows were tightened to the
  shorter start-up (18 and 10 cycles, from 40). With 8 low-power start-up cycles the over-range
  bench left 1.3 mV of drift at ss_cold (make test of 01:11: not measured); it has 12.

## The model's rows (issue 11, design review RR-3)

model_agree could not fail: the transistors' settling error at the sampling instant is at most
0.0079% of FS, under its 0.02%, so a model that predicts no error meets it. The project's rows
model_t_fast and model_t_lp (the times at which the error falls below 0.1, 0.05 and 0.02% of FS
for good, model against transistors, within 5%) and model_ratio_fast and model_ratio_lp (the
ratio of the errors at the sampling instant, 0.8 to 1.25 where the transistors' error is above
ten times the bench's numerical floor) hold the model to the settling's shape and tail. The runs
below are `signoff sim signoff/vensettle.toml model --corner C -j 2` of 2026-12-25/26: the model
before this issue in build/signoff/h_model.base_C, the model of this issue in
build/signoff/h_model.v1_C; debug runs are copies of the base runs' slew decks with the change
named, kept in build/signoff/h_model.base_C/debug/ (not committed).

- **The held step drained.** The held-p2 full-scale charge step, from which the model's slewing
  and CM terms are fitted, crept at full scale by 0.77 mV/us (fast, tt): its compensating current
  0.2 V Cs/Cf over rdcf used Cs/Cf = 1.976 where the output sits at 0.4 V a side. With that
  corrected (debug run, Cf path cancelled), the low-power step still crept by 5 uV/us over its
  2.5 us window: the DC paths across Cs and to vicm drained the OTA's input error at full scale
  (about 29 uV, vd/A, over 5 Mohm). Fix: from 5 ns every DC path of dcpath.inc is cancelled by a behavioural
  source that returns its current (the paths set the operating point; the step then keeps the
  nodes' charge, as p2 does), and the low-power windows are 2 us long (the CM loop's time
  constant reaches 190 ns at ss_cold). The held step then meets the transistor step: its times at
  0.1, 0.05 and 0.02% of FS within 0.3% (fast) and 0.4% (low power) of the step's at tt, its DM
  error at 0.9 us -7.27 uV against the step's -6.98 uV (debug runs held_nulled).
- **The model's CM error never came back.** The model carried the dip as an open-loop state xc
  corrected through the CM loop's pole, so 1/(1 + Tc0) of the dip stayed for good (-2.9 mV at
  110 ns, tt fast, where the transistors' CM error is -0.38 mV and still falling). Fix: the CM
  error is one state, vc' = (p' + n')/2 - kappa vd'^2 - pc1 (1 + Tc0) vc: the dip is charge on
  the output nodes that the CM loop returns.
- **The all-pass loop rang in the closed loop.** T0/(1 + s/p1) x (1 - s/z)/(1 + s/z), met at the
  crossover and the phase margin, fits the loop gain within 0.5 dB and 4 deg up to three times the
  crossover, but
  in a 1% held step (debug runs small_fast, small_lp) its closed loop rang at ff_cold (the error
  through zero at 40 ns; the transistors' falls monotonically: -1.33e-4 of the step at 36 ns
  against the model's -3.3e-6) and settled 8% fast in low power at tt (-1.88e-4 against -2.76e-4
  at 256 ns). Fix: T0/(1 + s/p1) x (1 - s/zr)/(1 + s/p2), p1, zr and p2 by least squares on log T
  from 0.2 to 5 times the crossover: -1.11e-4 and -2.84e-4 at those instants.
- **The missing term: the large-signal CM-to-DM share.** In the held step's return from +FS to
  zero (no CM-to-DM share at zero) the DM error equals the +FS step's DM error less 0.107 of its
  CM error (tt fast: 4.12 against 4.01 mV at 40 ns, 0.65 against 0.64 mV at 50 ns): from 40 ns to
  the sampling instant the +FS step carries 0.10 to 0.12 of its CM error as DM, where the model's
  k_cd, inside the DM loop, gave 0.051. Fix: vo_SAR = vo + k_ls (vd/0.8) vc past the DM loop, k_ls
  by least squares on the held step's DM error from the time it stays below 0.2% of FS to the
  sampling instant, with pc1 and kappa fitted first to the held step's CM error (40 instants,
  relative). k_ls: 0.021 to 0.110 over the corners and modes; the fitted CM dip is deeper than
  the held step's (-42.0 against -36.9 mV, tt fast), the price of meeting its tail.
- **Do the rows catch a wrong model?** `make model-check` of 2026-12-26 00:26 UTC (the model bench
  at tt on a copy per case; build/model-check/, judged again by `tests/model_check.py --judge-only`
  after its first table called a case a miss for failing more rows than it named), figures of the
  rows model_t_fast, model_t_lp (%, at most 5), model_ratio_fast, model_ratio_lp (0.8 to 1.25)
  and model_agree (% of FS, at most 0.02):

  | case | model_t_fast | model_t_lp | model_ratio_fast | model_ratio_lp | model_agree | as stated |
  |---|---|---|---|---|---|---|
  | the model of this issue | 1.70 | 3.94 | 1.12 | 1.11 | 0.00025 | yes (all met) |
  | no settling error (model_null) | 100 | 100 | 0 | 0 | 0.0022 | yes (the four fail) |
  | error 2.7 times too small (model_tail_small) | 21.2 | 23.9 | 0.40 | 0.41 | 0.0014 | yes (the four fail) |
  | omega_u 2% high (model_tau_2pct) | 3.87 | 3.91 | 1.15 | 1.11 | 0.00031 | yes (all met) |
  | omega_u 2% low (model_tau_minus_2pct) | 0.62 | 4.22 | 1.08 | 1.10 | 0.00018 | yes (all met) |

  model_agree passes every wrong model, as RR-3 found. The 2% cases leave 0.8 to 1.1% of margin
  on model_t_lp at tt. The bench took 4.6 to 5.0 minutes a corner against 2.9 before (the step with
  reltol halved about 80 s a mode, the 2 us held-step windows about 30 s in low power; the runs
  shared the machine with other work).
- **The large-signal approach is slower than the model's.** With those fixes the rows are met at
  tt (model_t 1.7% fast, 3.9% low power; ratios 1.07 to 1.12) but not at every corner: model_t_fast
  9.0% at ff_cold (0.1% of FS reached at 38.8 ns against 42.7 ns), model_t_lp 8.0% at ss_cold and
  5.6% at ss_hot (0.05% of FS at 391.1 against 362.8 ns, 430.9 against 409.1 ns). Cause, from the
  held step's return to zero, which carries no CM-to-DM share: the transistors' full-scale
  approach is slower than the model's loop, which meets the small-signal step, and the gap grows
  with the step (tt fast at 40 ns: a step of 0.2 of full scale 10% above the model's error, one of
  0.5 of full scale 70% above it, about 40% once its CM-to-DM share is taken out; debug runs amp0.2,
  amp0.5). Its two sides approach unequally: after a
  +FS step outn reaches 0.497 V at 34 ns and turns back up to its final 0.512 V while outp still
  rises at 1.6 V/us (debug run held_nulled, tt fast); the model's sides are alike outside their slew
  limits, and k_ls, fitted over the same window, takes up part of the gap, which moves the
  crossing at a level near the knee between the loop's decay and the CM tail. Attempts (debug
  runs, the rows' figures from the model of this issue with the change):
  1. the loop slowed by the CM error, omega_u (1 + lambda vc), lambda fitted to the return to zero:
     lambda from -0.25 to 3.3 1/V over the corners, ff_cold fast to 3.6% but ss_cold fast to 8.4%
     and tt low power to 7.1%; a static CM shift of the output by 36 mV leaves the loop's crossover
     unchanged (debug run hcm), so it has no cause in the circuit. Dropped;
  2. omega_u or z scaled (0.8 to 1.2): no one factor meets the return to zero at both ends of the
     window;
  3. the output CM clamped by 20 mS (debug runs clamp): at ff_cold fast the return to zero at
     40 ns falls from 8.0e-4 to 4.5e-4 V, still above the model's 1.7e-4 V: the CM accounts for
     about half of the gap, the sides' unequal approach for the rest.
  Not fixed: pending rows vensettle:spec:model_t_fast and vensettle:spec:model_t_lp. The next
  change is a second stage of two sides, each driver with its square law against its load, in
  place of the symmetric output stage and the kappa term.
  On the redesigned stage these rows are met at the four corners with another term (the
  subsection below); the pending rows were removed.

### The model on the redesigned stage (issue 11, RR-3, after the CM redesign)

The model's rows were met at tt on the first cut's circuit; the redesigned CM path (the tracking
pair's share, the cascoded load diode, Cc 3.6 pF) changed the full-scale step, and the model bench
was not run on it until `make test` of 2026-12-26 01:11 and the CI run that followed. Runs: `signoff
sim signoff/vensettle.toml model --corner C -j 2` of 2026-12-26, build/signoff/me.mod1_C (the CM
fit's convergence fixed, the model otherwise as before) and build/signoff/me.mod2_C (the model of
this note); the attempts below were run on the me.mod2 folders' own block and step files
(benches/model.py with its ngspice calls replaced by reading the saved logs; scratch scripts, not
committed).

- **The CM fit did not converge.** The bench exited 1 at tt ("fast: CM fit: no convergence in 40
  steps") in make test, and at ff_cold in CI. Cause: kappa and pc1 lie along a long narrow valley;
  Levenberg-Marquardt walked it in alternating steps that changed the cost in its seventh digit
  (22.12391 to 22.12390 over the last ten steps at tt) and never met its only test, a parameter
  step below 1e-7 of itself. Fix: the fit also ends where a step lowers the cost by less than 1e-6
  of it (benches/model.py, FTOL); a fit that meets neither test in its steps still fails the bench.
  The bench then ran at every corner (me.mod1).
- **The large-signal share k_ls no longer meets the tail.** me.mod1: model_t_fast 45.1 / 30.1 /
  41.0 / 43.0% at tt / ss_cold / ss_hot / ff_cold, ratio_row -0.0008 to -0.015 (the model's error
  at the sampling instant 1e-6 to 3e-5% of FS against the transistors' 0.0002 to 0.01%). The
  held-p2 step still meets the transistor step (tt fast: -0.346 against -0.355% of FS at 44 ns,
  0.0125 against 0.0123% at 88 ns), but its DM error keeps a tail that the small-signal loop does
  not have (the loop alone: 0.008% at 44 ns), falling through zero near 77 ns and overshooting by
  0.012% (+FS) and 0.021% (-FS) of FS at 88 ns. The loop gain measured held in p2 meets the
  model's T(s) within 0.1 dB and 0.3 deg from 10 Hz to 10 MHz (no doublet). The output CM does not
  carry it: the DM excess fitted as k times the held step's CM error through a lag of 0.5 to 30 ns
  leaves 82% or more rms misfit (relative) at tt fast.
- **Attempt A (kept): the slewing's aftermath.** The tail as the modes that the squared output
  rate drives, a real one and a ringing pair, seen at the output past the DM loop with an odd
  share (vd/0.8) and an even share (vd/0.8)^2 (model/vensettle_model.py, aftermath; the equations
  table). Rates and weights fitted to the held-p2 +FS and -FS steps' DM error from the time each
  stays below 1% of FS to 1.3 sampling instants (benches/model.py, fit_aftermath; the rates by
  Levenberg-Marquardt from twelve starts, the weights by linear least squares). With the odd share
  alone the -FS step's overshoot stayed below 0.02% of FS and its 0.02% time came out 20% early
  (tt fast). me.mod2, tt / ss_cold / ss_hot / ff_cold: model_t_fast 1.79 / 1.03 / 1.45 / 3.06%,
  model_t_lp 0.36 / 1.57 / 2.07 / 0.30%, model_ratio_lp 1.03 / 0.93 / 1.04 / 1.00, model_ratio_fast
  0.81 / 0.62 / 0.84 / 0.50, model_agree 0.00021 / 0.00078 / 0.0016 / 0.00018% of FS, sfdr_model
  98.0 / 98.4 / 90.6 / 110.7 dB (the aftermath's amplitude dependence; the row asks 70). The bench
  took 4.8 minutes a corner (four corners side by side, 8 cores), as before.
- **model_ratio_fast at ss_cold and ff_cold (open).** The model follows the held steps, and there
  the held steps' own error at the sampling instant is 0.76 (+FS) and 0.61 (-FS) of the transistor
  step's at ss_cold (-0.00140 and -0.00125% of FS against -0.00184 and -0.00205%), 0.38 and 1.20 at
  ff_cold (-0.000089 and -0.00078% against -0.00023 and -0.00065%): 2 to 13 uV apart, a difference
  that decays over tens of ns from 80 ns on (ss_cold -FS: -0.0015% at 88 ns, -0.0008% at 110 ns),
  so not a reference offset; the held step's output CM is still 0.7 mV from its end at 110 ns where
  the transistor step's CM has settled. Attempts B and C, on the same files:
  B. the fit's weights ten times larger within 10% of the sampling instant: model_ratio_fast 0.61
     at ss_cold and 0.38 at ff_cold (the held steps' own ratios), and model_t_fast 22% at ff_cold;
  C. the fit's window to two sampling instants (the held step's slow CM tail inside it): 0.59 and
     0.19, model_t_fast 19.8% at ff_cold.
  Not fixed: pending row vensettle:spec:model_ratio_fast. A model fitted to block runs reaches this
  row only where the block run meets the transistor step to 20% at the sampling instant; the next
  step is a held step that starts from the p1 -> p2 transition's state (the sampler's charge and
  the output CM at p2's start), which the current-source step does not have.
- **At the sweep's corners (open).** The model of attempt A at sf, fs and ff_125 (sweep
  model_corners of 2026-12-26 05:35, document "vensettle sweeps"): model_t_lp 1.3 to 3.8% and
  model_t_fast 2.5 and 1.5% at sf and fs, but 23.6% at ff_125, where the -FS step's error leaves
  0.02% of FS at 102.2 ns in the transistors and at 78.1 ns in the model (the transistors' -FS
  tail is still -0.0115% of FS at the sampling instant, the aftermath's fit misses its held steps
  by 0.43 rms there against 0.07 to 0.29 at the other corners in fast mode); model_ratio_fast 0.75 / 0.77 /
  0.46 and model_ratio_lp 0.25 / 1.32 / 1.31. Listed in signoff/pending (model-skew-corners); not
  attempted further in this issue.
- **The large-signal CM-to-DM share beside the aftermath (dropped).** The term k_ls (vd/0.8) vc
  kept with the aftermath, on the same files (tt / ss_cold / ss_hot / ff_cold):
  D. k_ls fitted with the aftermath's weights (one linear least squares): the held steps met far
     closer (rms misfit 0.022 against 0.24 at tt fast) with k_ls 0.20 to 1.97 (fast) and 2.7 to 8.8
     (low power), a DM error larger than the CM error it stands for, and the rows worse:
     model_ratio_fast 0.79 / 0.64 / 1.32 / -0.013, model_ratio_lp 1.34 at tt, model_t_fast 20.4% at
     ff_cold;
  E. k_ls fitted first on its own as before (least squares on the +FS held step from 0.2% of FS),
     the aftermath then on what it leaves: k_ls -0.15 to -0.80, model_ratio_fast 0.79 at tt,
     model_t_fast 20.7% at ff_cold.
  The output CM of the redesigned stage does not carry its DM tail (the note above), and a term
  in it only trades the fit of the held steps against the transistor step; the model carries the
  aftermath alone (attempt A).
- **Do the rows still catch a wrong model?** `make model-check` of 2026-12-26 04:54 UTC (tree
  2108ab8, the model of attempt A; build/model-check/summary.md, not committed), at tt:

  | case | model_t_fast | model_t_lp | model_ratio_fast | model_ratio_lp | model_agree | as stated |
  |---|---|---|---|---|---|---|
  | the model (attempt A) | 1.79 | 0.36 | 0.814 | 1.03 | 0.00021 | yes (all met) |
  | no settling error (model_null) | 100 | 100 | 0 | 1 | 0.0019 | yes (model_t fail; model_ratio_fast too) |
  | error 2.7 times too small (model_tail_small) | 26.7 | 16.6 | 0.30 | 1.01 | 0.0013 | yes |
  | omega_u 2% high (model_tau_2pct) | 2.08 | 0.37 | 0.790 | 1.03 | 0.00024 | MISS: model_ratio_fast fails |
  | omega_u 2% low (model_tau_minus_2pct) | 1.66 | 0.35 | 0.845 | 1.03 | 0.00025 | yes (all met) |

  model_ratio_lp reads about 1 in every case: at tt the transistors' low-power error at the
  sampling instant is below ten times the floor, where the row asks the model's error to be below
  the floor too. The miss stays listed: model_ratio_fast has 1.8% of margin at tt.
