# vensettle

A fully differential switched-capacitor gain-of-two stage on SKY130 (1.8 V devices) for the
telemetry SAR ADC of a power-management chip. It samples a differential input on Cs by
bottom-plate sampling (phase p1) and moves the charge onto Cf = Cs/2 (phase p2), handing the SAR
a 1.6 Vpp differential sample settled to 0.05% in 110 ns at 4 MS/s. The mode pin `lp` selects a
500 kS/s mode at one eighth of every bias current. Both modes work from 1.62 to 1.98 V and from
-40 to 125 C.

Every block is transistors (kit devices only), and the whole stage is simulated at the locked
corners. The core (ota, cmfb, bias) is drawn by one Magic Tcl script, clean in DRC and LVS, and
the stage is simulated with the core's extracted netlists and the sampler's schematic (the sampler's
capacitor array is a later block). The Python model and the datasheet are not built yet. What is
not met or not built is listed in `signoff/pending`.

```
   vinp ─┐                 p1 p1e p2 (and complements, from the bench)
   vinn ─┤  ┌──────────── sampler (xschem) ───────────────┐
         └─>│ TG(p1) ─ bp ─┤Cs=4u├─ sp ─┬─┤Cf=2u├─┬─ voutp │  bp/bn: bottom plates, shorted in p2
            │ TG(p1) ─ bn ─┤Cs=4u├─ sn ─┼─┤Cf=2u├─┼─ voutn │  sp/sn: summing nodes, to vicm in p1e
            └────────────────────────────┼─────────┼────────┘  voutp-voutn shorted in p1
                     sp -> inn, sn -> inp│         │           u = one 0.6 pF MIM unit
                         ┌───────────────┴─┐       │
                         │  ota (xschem)   ├───────┴──> voutp, voutn ──> 1 pF per side (SAR, bench)
                         │ 2-stage Miller  │<── vcmc ──┐
                         └──────┬──────────┘           │
   iref ──> bias (xschem) ──────┘ vbp vbpc vbnc       cmfb (xschem), SC, senses voutp/voutn
   lp   ──>  binary legs          vicm vcmref ───────> │
   vcm (0.9 V, bench) ─────────────────────────────────┘
```

## Results

Every row of the specification's table and the project's own rows, from the whole sign-off run
`signoff run signoff/vensettle.toml` of 2026-12-25 (the run that `.ci/run` repeats on every
landing), figures from its spec/values.csv. The column "netlist" says what each row was judged on:
the drawn cells (ota, cmfb, bias) from their extracted layouts (Magic, capacitance), the sampler,
not drawn, from its schematic. The specification asks for the extracted OTA on the settling and
phase-margin rows; the others it allows on the schematic, and they are judged here on the same
extraction. Mismatch rows: worst of 20 fixed-seed samples. Noise rows are judged at 125 C at each
corner. Rows marked (own) are the project's: the first cut's bar (typical_fast, typical_lp), the
plan's budgets for the design review's findings, and the first cut's review (mode_change_samples,
the inner loops' margins).

| row | limit | netlist | tt | ss_cold | ss_hot | ff_cold | met |
|---|---|---|---|---|---|---|---|
| settle_fast | <= 0.05 % | core extracted, sampler schematic | 0.0045 | 0.0099 | 0.016 | 0.001 | met |
| settle_lp | <= 0.05 % | core extracted, sampler schematic | 0.0009 | 0.0065 | 0.0047 | 8.8e-05 | met |
| gain_err_fast | <= 0.3 % | core extracted, sampler schematic | 0.013 | 0.025 | 0.034 | 0.013 | met |
| gain_err_lp | <= 0.3 % | core extracted, sampler schematic | 0.011 | 0.012 | 0.014 | 0.013 | met |
| mismatch_settle | <= 0.1 % | core extracted, sampler schematic | - | 0.016 (worst of 20) | 0.022 (worst of 20) | - | met |
| mismatch_cm | <= 60 mV | core extracted, sampler schematic | - | 30.4 (worst of 20) | 23.2 (worst of 20) | - | met |
| pm_dm_fast | >= 60 deg | core extracted, sampler schematic | 70.2 | 74.7 | 71 | 69.3 | met |
| pm_cm_fast | >= 50 deg | core extracted, sampler schematic | 105 | 100 | 104 | 105 | met |
| pm_dm_lp | >= 60 deg | core extracted, sampler schematic | 71.2 | 74.4 | 70.1 | 71.3 | met |
| pm_cm_lp | >= 50 deg | core extracted, sampler schematic | 107 | 105 | 106 | 108 | met |
| noise_fast (at 125 C) | <= 350 uV rms | core extracted, sampler schematic | 307 | 291 | 291 | 327 | met |
| noise_lp (at 125 C) | <= 350 uV rms | core extracted, sampler schematic | 289 | 274 | 274 | 307 | met |
| power_fast | <= 2 mW | core extracted, sampler schematic | 1.59 | - | - | - | met |
| power_lp | <= 0.25 mW | core extracted, sampler schematic | 0.231 | - | - | - | met |
| icm_window | >= 0 mV | ota, bias (extracted) | - | 90 | - | - | met |
| settle_lp_500ns (stretch) | <= 0.05 % | core extracted, sampler schematic | 0.034 | 0.046 | 0.06 | 0.012 | missed (stretch) |
| typical_fast (own) | <= 0.05 % | core extracted, sampler schematic | 0.0045 | - | - | - | met |
| typical_lp (own) | <= 0.05 % | core extracted, sampler schematic | 0.0009 | - | - | - | met |
| cm_loop_negative_fast (own) | >= -1.5 and <= -0.5 sign | core extracted, sampler schematic | -1 | -1 | -1 | -1 | met |
| cm_loop_negative_lp (own) | >= -1.5 and <= -0.5 sign | core extracted, sampler schematic | -1 | -1 | -1 | -1 | met |
| vcmc_departure_fast (own) | <= 20 mV | core extracted, sampler schematic | 11.5 | 2.3 | 4.53 | 15.7 | met |
| vcmc_departure_lp (own) | <= 20 mV | core extracted, sampler schematic | 2.03 | 11.8 | 9.33 | 2.89 | met |
| cm_startup_fast (own) | <= 40 cycles | core extracted, sampler schematic | 9 | 5 | 8 | 9 | met |
| cm_startup_lp (own) | <= 40 cycles | core extracted, sampler schematic | 3 | 3 | 2 | 3 | met |
| cmfb_cell_settle (own) | <= 29 cycles | cmfb (extracted) | 6 | 6 | 6 | 6 | met |
| tg_input_tau (own) | <= 12 ns | sampler (schematic) | 1.1 | 3.79 | 1.79 | 0.673 | met |
| tg_sampling_tau (own) | <= 12 ns | sampler (schematic) | 2.85 | 7.43 | 4.35 | 1.78 | met |
| tg_bottom_plate_tau (own) | <= 2 ns | sampler (schematic) | 0.33 | 1.12 | 0.533 | 0.202 | met |
| ota_dc_gain_fast (own) | >= 72 dB | ota, bias (extracted) | 87 | 87.5 | 78.2 | 87.8 | met |
| ota_dc_gain_lp (own) | >= 72 dB | ota, bias (extracted) | 89 | 88.8 | 86.9 | 88 | met |
| mode_change_samples (own) | <= 1 samples | core extracted, sampler schematic | 0 | 0 | 0 | 0 | met |
| pm_s1cm_fast (own) | >= 45 deg | core extracted, sampler schematic | 81.3 | 84.8 | 83.1 | 78.7 | met |
| pm_s1cm_lp (own) | >= 45 deg | core extracted, sampler schematic | 91.1 | 94.6 | 94 | 88.1 | met |
| pm_ota_rep_fast (own) | >= 45 deg | core extracted, sampler schematic | 69.7 | 67.5 | 70.6 | 69.5 | met |
| pm_ota_rep_lp (own) | >= 45 deg | core extracted, sampler schematic | 67.3 | 63.9 | 68.3 | 67.1 | met |
| pm_bias_rep_fast (own) | >= 45 deg | core extracted, sampler schematic | 81.7 | 78.7 | 83.2 | 80.9 | met |
| pm_bias_rep_lp (own) | >= 45 deg | core extracted, sampler schematic | 78.3 | 74.2 | 80.1 | 77.6 | met |
| model_agree | <= 0.02 % of FS | - | - | - | - | - | not built (no model yet) |
| sfdr_model (stretch) | >= 70 dB | - | - | - | - | - | not built (no model yet) |

The tightest rows: vcmc_departure_fast at ff_cold (15.7 of 20 mV), noise_fast at ff_cold, 125 C
(327 of 350 uV), power_lp (0.231 of 0.25 mW) and the differential phase margins (69.3 deg at the
worst corner against 60 deg). The stretch row settle_lp_500ns misses at ss_hot (0.060% at 0.5 us):
the larger Cc and sampling caps that noise needed slow the low-power loop (design failures notes).

Other figures of the same run: power 1.585 mW (fast) and 0.231 mW (low power) at tt; loop
crossover 12.4 to 19.4 MHz fast, 2.6 to 3.8 MHz low power; the sampled noise as kT/C from the
capacitances measured at the corner, 182.7 uV (fast, ff_cold, 125 C), against 167.3 uV from the
held-p1 .noise; after a change of lp no sample is lost at any corner, the worst first sample
58.6 mV of output CM (ss_hot, to low power).

The drawn core, from `signoff run signoff/core.toml` of 2026-12-25 (DRC in Magic's full rules and
KLayout's deck, LVS, extraction with capacitance, and one row on each block alone):

| cell | area | DRC errors (Magic, KLayout) | LVS | row on the block alone, extracted (tt, ss_cold, ff_cold) |
|---|---|---|---|---|
| ota | 11,703 um2 (98.7 x 118.5 um) | 0, 0 | match | ota_dc_gain_fast: 87.0, 87.5, 87.8 dB (at least 72) |
| cmfb | 1,322 um2 | 0, 0 | match | cmfb_cell_settle: 6, 6, 6 cycles (at most 29) |
| bias | 4,897 um2 (69.1 x 70.9 um) | 0, 0 | match | bias_leg_ratio: 0.1276, 0.1279, 0.1275 (1/8 +- 5%) |

Core area 17,922 um2 (0.0179 mm2), against the plan's 0.02 mm2 (sum of the three cells' boxes). Left to right:
ota, cmfb, bias (doc/core.png, made by `make core-png` from layout/core_png.py):

![the drawn core](doc/core.png)

## Commands

    make run       # the whole stage at typical, fast mode: prints its figures (signoff sim)
    make test      # signoff run on each configuration in signoff/, then signoff/pending
    make layout    # the drawn core: layout/core.tcl in Magic -> build/layout/{ota,cmfb,bias}.gds
    make core-png  # the README's picture of the drawn core, doc/core.png

`make` alone builds every view from source (the leaf cells' netlists from their xschem
schematics, the core's layout from its script). `make test` ends with the verdict of each
configuration.

## Tools

- `signoff` (this machine's sign-off command; `signoff help`): the project's sign-off. Its last line
  is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list; `SIGNOFF FAIL` is a red run.
- xschem (netlists the leaf cells), ngspice (every bench), Magic (draws the core; signoff runs its
  DRC, extraction and netgen's LVS, and KLayout's DRC deck), python3 with numpy (the command
  benches inner_loops and model, and the model), the sky130A kit under `PDK_ROOT` (`/opt/pdk` here), GNU make, patch (applies the
  planted faults to a copy). `.ci/run` installs the Debian packages among them and stops with the
  name of a missing tool.

## Blocks and ports

Leaf cells are xschem schematics in `xschem/`, netlisted to `build/xschem/` by make; the stage
above them is `spice/vensettle.spice`. Changes from the plan's port table: the sampler brings out
the Cs bottom plates bp/bn (the level above hangs their parasitic estimate on them); the OTA and
the bias have no vbn (the OTA's NMOS load is driven by its own CM loop).

| cell | ports (order) |
|---|---|
| vensettle (SPICE) | vinp vinn voutp voutn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd vss |
| sampler | vinp vinn sp sn bp bn voutp voutn vicm p1 p1b p1e p1eb p2 p2b vdd vss |
| ota | inp inn outp outn vcmc rst rstb vbp vbpc vbnc vdd vss |
| cmfb | voutp voutn vcm vcmref vcmc p1 p1b p2 p2b vdd vss |
| bias | iref lp vbp vbpc vbnc vicm vcmref vdd vss |

- sampler: per side Cs = 4 and Cf = 2 identical 0.6 pF cap_mim_m3_1 units; LVT transmission gates
  (the p1e summing-node switches 10 um, for the sampling's settling at mid-rail).
- ota: LVT PMOS input pair with PMOS cascodes (L 1 um) and an NMOS cascoded load (LVT) held by a
  local CM loop that senses the first stage's own outputs against a replica of the second-stage
  driver; LVT NMOS second stage with PMOS loads; tracking transistors on vcmc; plain Miller
  compensation, 3.6 pF a side.
- cmfb: passive switched-capacitor CMFB, 0.1 pF sense and 0.3 pF refresh caps a side (a cycle
  leaves a quarter of a CM step).
- bias: 10 uA reference, binary-weighted legs 1+1+2+4 for the two modes, wide-swing cascode
  bias, vicm and vcmref generators (the vcmref replica without a decoupling cap, for its loop's
  margin).

The core's layout (layout/core.tcl, one Magic Tcl script with the kit's device procedures; it
places rows of fingers and draws its own straps): the OTA's input pair a two-row common centroid
(AABBBBAA over BBAAAABB) with a shared tail diffusion and shorted end dummies, in its own n-well
at the tail; cascodes, loads, drivers and tracking transistors interdigitated in A/B pairs; the
two Miller caps mirrored about the axis, bottom plates on the outputs; the CMFB's sense and
refresh caps mirrored side to side; the bias's mirror legs copies of one unit device in one row;
guard rings and taps round each group; every port labelled on metal.

## Benches

Plain ngspice decks in `benches/`; fast and low-power decks share their text through an include.
step_fast/step_lp (supply ramp, alternating full-scale samples, two long p2 phases), loop_fast/
loop_lp (Middlebrook injection held in p2), noise_fast/noise_lp (the sampled part as kT/C from the
capacitances measured at the corner, with the held-p1 .noise beside it, plus the p2 noise), icm
(input CM window), ota_dc (OTA DC gain), switches (TG on-resistance and time constants),
cmfb_check (the CMFB cell alone), mode_change (the samples to discard after lp changes, both
ways), bias_legs (the bias cell alone: its leg currents in both modes). inner_loops
(benches/inner_loops.py, a command bench) gives the three loops inside the cells a loop-gain bench
each: the first stage's local CM loop and the replica follower loops of the OTA and the bias, each
broken by a Middlebrook probe at the gates that one net drives, in a copy of the cells that
signoff gives (schematic or extraction), the stage held in p2 (held_p2.inc, shared with
loop.inc). model (benches/model.py, a command bench) fits the Python model at the corner and
compares it with one transistor step a mode (section Model).

Planted faults, in `tests/faults/`: two circuit slips and a layout slip.
- The sampler's p1e switches left at the first cut's size (fails gain_err_fast at ss_hot; the
  plan's quarter-Cc fault moved here once the OTA was simulated from its layout: design failures
  notes).
- The OTA's tracking transistors at a third of their width, in the schematic and the drawn core
  alike (LVS matches): it moves the model's CMFB error term and fails the project's row
  cmfb_error_fast.
- The CMFB's vcm strap on vcmref's track (DRC clean, fails LVS in signoff/core.toml).

## Model

`model/vensettle_model.py` (plain Python with numpy) is the stage one sample at a time, each term
a function with its formula in its docstring: the sampler's charge transfer and the OTA's DC
transfer (gain error and nonlinearity), the loop as T0/(1 + s/p1) times an all-pass
(1 - s/z)/(1 + s/z) that carries the Miller zero's excess phase, a tanh-limited first stage with
each output side clipped at its own measured slew rate (asymmetric slewing), the CM loop with the
CM dip that slewing leaves and its conversion to DM at full scale, the CMFB error stated against
the second stage's mirror mismatch, and kT/C plus the amplification phase's noise as a seeded
draw. The command bench `model` (benches/model.py) fits its parameters at each corner from block
runs of the cells that signoff gives (the drawn cells extracted): the stage held in p2 (loop
gains, operating point, CM responses), the noise bench's capacitances and .noise, the OTA alone
over its output swing, a full-scale charge step held in p2 (slew rates, CM dip and recovery), and
the sampler alone with an ideal amplifier. It then compares the model with one transistor step a
mode (model_agree), runs a coherent 4096-sample sine at 4 MS/s through it (sfdr_model, noise off;
SNR with noise), and prints every parameter. The datasheet has the equations, the parameters per
corner and the figures.

## Documents

- "Design review: findings, tests and results": the plan review's findings DR-1 to DR-11 and the
  first cut's review's FR-1 to FR-7, each with its test or run, result and run.
- "Design review of the plan: second round": two later cases and what became of them.
- "Design failures": each design failure met, its cause and its fix, in circuits, benches and
  layout.
