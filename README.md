# vensettle

A fully differential switched-capacitor gain-of-two stage on SKY130 (1.8 V devices) for the
telemetry SAR ADC of a power-management chip. It samples a differential input on Cs by
bottom-plate sampling (phase p1) and moves the charge onto Cf = Cs/2 (phase p2), handing the SAR
a 1.6 Vpp differential sample settled to 0.05% in 110 ns at 4 MS/s. The mode pin `lp` selects a
500 kS/s mode at one eighth of every bias current. Both modes work from 1.62 to 1.98 V and from
-40 to 125 C.

This is the first cut: every block is transistors (kit devices only), and the whole stage is
simulated at the locked corners. The core is not drawn yet, so every row that asks for the
extracted OTA is judged on the schematic; the Python model and the datasheet are not built yet.
What is not met or not built is listed in `signoff/pending`.

```
   vinp ─┐                 p1 p1e p2 (and complements, from the bench)
   vinn ─┤  ┌──────────── sampler (xschem) ───────────────┐
         └─>│ TG(p1) ─ bp ─┤Cs=4u├─ sp ─┬─┤Cf=2u├─┬─ voutp │  bp/bn: bottom plates, shorted in p2
            │ TG(p1) ─ bn ─┤Cs=4u├─ sn ─┼─┤Cf=2u├─┼─ voutn │  sp/sn: summing nodes, to vicm in p1e
            └────────────────────────────┼─────────┼────────┘  voutp-voutn shorted in p1
                     sp -> inn, sn -> inp│         │           u = one 0.5 pF MIM unit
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
landing), schematic netlists, figures from its spec/values.csv. Mismatch rows: worst of 20
fixed-seed samples. Noise rows are judged at 125 C at each corner. Rows marked (own) are the
project's: the first cut's bar (typical_fast, typical_lp) and the plan's budgets for the design
review's findings.

| row | limit | tt | ss_cold | ss_hot | ff_cold | met |
|---|---|---|---|---|---|---|
| settle_fast | <= 0.05 % | 3.9e-03 | 7.4e-03 | 1.2e-02 | 9.5e-04 | met |
| settle_lp | <= 0.05 % | 4.9e-04 | 3.4e-03 | 3.4e-03 | 6.3e-05 | met |
| gain_err_fast | <= 0.3 % | 3.7e-02 | 4.5e-02 | 9.5e-02 | 3.2e-02 | met |
| gain_err_lp | <= 0.3 % | 2.7e-02 | 2.9e-02 | 3.5e-02 | 2.7e-02 | met |
| mismatch_settle | <= 0.1 % | - | 1.5e-02 (worst of 20) | 1.6e-02 (worst of 20) | - | met |
| mismatch_cm | <= 60 mV | - | 28.8 (worst of 20) | 20.7 (worst of 20) | - | met |
| pm_dm_fast | >= 60 deg | 71.7 | 75.2 | 72.6 | 70.8 | met |
| pm_cm_fast | >= 50 deg | 105 | 103 | 107 | 104 | met |
| pm_dm_lp | >= 60 deg | 71.3 | 74.2 | 70.3 | 71.5 | met |
| pm_cm_lp | >= 50 deg | 106 | 105 | 107 | 107 | met |
| noise_fast (at 125 C) | <= 350 uV rms | 307 | 299 | 299 | 326 | met |
| noise_lp (at 125 C) | <= 350 uV rms | 310 | 295 | 295 | 344 | met |
| power_fast | <= 2.0 mW | 1.59 | - | - | - | met |
| power_lp | <= 0.25 mW | 0.23 | - | - | - | met |
| icm_window | >= 0 mV | - | 80.0 | - | - | met |
| settle_lp_500ns (stretch) | <= 0.05 % | 2.2e-02 | 3.6e-02 | 4.2e-02 | 7.1e-03 | met |
| typical_fast (own) | <= 0.05 % | 3.9e-03 | - | - | - | met |
| typical_lp (own) | <= 0.05 % | 4.9e-04 | - | - | - | met |
| cm_loop_negative_fast (own) | >= -1.5 and <= -0.5 sign | -1.00 | -1.00 | -1.00 | -1.00 | met |
| cm_loop_negative_lp (own) | >= -1.5 and <= -0.5 sign | -1.00 | -1.00 | -1.00 | -1.00 | met |
| vcmc_departure_fast (own) | <= 20 mV | 3.68 | 9.03 | 6.58 | 9.67 | met |
| vcmc_departure_lp (own) | <= 20 mV | 3.67 | 11.8 | 11.6 | 1.52 | met |
| cm_startup_fast (own) | <= 40 cycles | 13.0 | 8.00 | 13.0 | 12.0 | met |
| cm_startup_lp (own) | <= 40 cycles | 9.00 | 2.00 | 10.0 | 5.00 | met |
| cmfb_cell_settle (own) | <= 29 cycles | 16.0 | 15.0 | 15.0 | 16.0 | met |
| tg_input_tau (own) | <= 12 ns | 0.92 | 3.16 | 1.49 | 0.56 | met |
| tg_bottom_plate_tau (own) | <= 2 ns | 0.27 | 0.93 | 0.44 | 0.17 | met |
| ota_dc_gain_fast (own) | >= 72 dB | 78.4 | 79.1 | 70.1 | 79.9 | NOT MET |
| ota_dc_gain_lp (own) | >= 72 dB | 81.5 | 80.7 | 78.9 | 81.5 | met |
| model_agree | <= 0.02 % of FS | - | - | - | - | not built (no model yet) |
| sfdr_model (stretch) | >= 70 dB | - | - | - | - | not built (no model yet) |

The tightest locked rows: noise_lp at ff_cold, 125 C (344 of 350 uV), power_lp (0.232 of
0.25 mW) and the differential phase margins (70 deg at the worst corner against 60 deg). The
project's budget row ota_dc_gain_fast misses at ss_hot (70.1 dB against the plan's 72 dB at
+-0.4 V a side), where the locked gain error row is met (0.095% of 0.3%); it is in
`signoff/pending` with its reason.

Other figures of the same run: power 1.59 mW (fast) and 0.232 mW (low power) at tt; loop
crossover 14.4 to 23.2 MHz fast, 3.0 to 4.5 MHz low power; at ss_cold the operating input CM sits
80 mV above the lower edge of the input pair's window and 160 mV below the upper one (the plan's
budget is 100 mV); start-up: the output CM is within 5 mV of its settled value after at most 13
cycles. The plan's figure cmfb_share_pct is not printed: the first cut has no PMOS split on vcmc
to compare the tracking transistors with (design failures notes).

## Commands

    make run     # the whole stage at typical, fast mode: prints its figures (signoff sim)
    make test    # signoff run on each configuration in signoff/, then signoff/pending

`make` alone builds every view from source (the leaf cells' netlists from their xschem
schematics). `make test` ends with the verdict of each configuration.

## Tools

- `signoff` (this machine's sign-off command; `signoff help`): the project's sign-off. Its last line
  is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list; `SIGNOFF FAIL` is a red run.
- xschem (netlists the leaf cells), ngspice (every bench), the sky130A kit under `PDK_ROOT`
  (`/opt/pdk` here), GNU make, patch (applies the planted fault to a copy). `.ci/run` installs the
  Debian packages among them and stops with the name of a missing tool.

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

- sampler: per side Cs = 4 and Cf = 2 identical 0.5 pF cap_mim_m3_1 units; LVT transmission gates.
- ota: LVT PMOS input pair with PMOS cascodes and an NMOS cascoded load held by a local CM loop
  that senses the first stage's own outputs against a replica of the second-stage driver; LVT
  NMOS second stage with PMOS loads; tracking transistors on vcmc; plain Miller compensation,
  3.2 pF a side.
- cmfb: passive switched-capacitor CMFB, 0.25 pF sense and 0.125 pF refresh caps a side.
- bias: 10 uA reference, binary-weighted legs 1+1+2+4 for the two modes, wide-swing cascode
  bias, vicm and vcmref generators.

## Benches

Plain ngspice decks in `benches/`; fast and low-power decks share their text through an include.
step_fast/step_lp (supply ramp, alternating full-scale samples, two long p2 phases), loop_fast/
loop_lp (Middlebrook injection held in p2), noise_fast/noise_lp (sampled charge held in p1 plus
the p2 noise), icm (input CM window), ota_dc (OTA DC gain), switches (TG on-resistance),
cmfb_check (the CMFB cell alone). inner_loops (benches/inner_loops.py, a command bench) gives the
three loops inside the cells a loop-gain bench each: the first stage's local CM loop and the replica
follower loops of the OTA and the bias, each broken by a Middlebrook probe at the gates that one net
drives, in a copy of the cells that signoff gives, the stage held in p2 (held_p2.inc, shared with
loop.inc). The planted fault is in `tests/faults/`.

## Documents

- "Design review: findings, tests and results": the plan review's findings DR-1 to DR-11, each with
  its test or run, result and run.
- "Design review of the plan: second round": two later cases and what became of them.
- "Design failures": each design failure met, its cause and its fix.
