* vensettle: fully differential switched-capacitor gain-of-two stage (SKY130, 1.8 V devices).
* The stage above the leaf cells. It holds the four cells (sampler, ota, cmfb, bias), the 0 V / 0 A
* probe sources at the OTA outputs for Middlebrook injection, and estimated loads for what no
* extraction holds: the bottom-plate parasitic of each MIM capacitor of the sampler (the
* cap_mim_m3_1 model has none; the sampler is not drawn), taken as 7.5% of the plate's capacitance,
* and the wiring of the nets between cells. The drawn cells (signoff/vensettle.toml gives each its
* layout) bring their own parasitics in their extracted netlists: their estimates are not here.
*
* Phases come from the bench: p1 samples (input TGs on, outputs and first-stage outputs shorted),
* p1e is p1 with its falling edge 1 ns early (summing nodes to vicm: bottom-plate sampling), p2
* amplifies (bottom plates shorted, Cf closes the loop). lp = 1 selects the 1/8-current mode.
*
* Sign (design review DR-3): the vinp side's summing node sp drives the OTA's inn, and its Cf lands
* on voutp, so voutp - voutn = +2 (vinp - vinn).

.subckt vensettle vinp vinn voutp voutn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd vss

xsamp vinp vinn sp sn bp bn voutp voutn vicm p1 p1b p1e p1eb p2 p2b vdd vss sampler
* OTA outputs oop/oon reach the stage outputs through the probe sources below.
xota sn sp oop oon vcmc p1 p1b vbp vbpc vbnc vdd vss ota
xcmfb voutp voutn vcm vcmref vcmc p1 p1b p2 p2b vdd vss cmfb
xbias iref lp vbp vbpc vbnc vicm vcmref vdd vss bias

* Middlebrook probes: a 0 V source in series at each OTA output, a 0 A source into the OTA side.
* The loop benches set their AC values; every other bench leaves them at zero.
vprp voutp oop dc 0 ac 0
vprn voutn oon dc 0 ac 0
iprp vss oop dc 0 ac 0
iprn vss oon dc 0 ac 0

* Estimated bottom-plate parasitics of the sampler's MIM units (7.5% to substrate):
* Cs = 4 x 0.6 pF per side, bottom plate on bp/bn (the sampled side): 180 fF.
cbpp bp vss 180f
cbpn bn vss 180f
* Cf = 2 x 0.6 pF per side, bottom plate on the outputs: 90 fF. (The OTA's Miller caps and the
* CMFB's caps are drawn: their bottom plates are in the cells' extractions.)
cbop voutp vss 90f
cbon voutn vss 90f

* Estimated wiring of the nets between cells (about 0.1 fF/um of metal 2 over 100..200 um runs);
* the cells' own wiring is in their extractions:
cwsp sp vss 10f
cwsn sn vss 10f
cwop oop vss 20f
cwon oon vss 20f
cwcmc vcmc vss 10f
cwicm vicm vss 20f
cwref vcmref vss 20f
cwbp vbp vss 20f
cwbpc vbpc vss 20f
cwbnc vbnc vss 20f

.ends vensettle
