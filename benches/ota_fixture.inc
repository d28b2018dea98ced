* ota_fixture.inc: the OTA with its bias, open loop, for the DC benches (icm, ota_dc).
* The deck sets .param lpmode (0 fast, 1 low power) before including this file.
* - Differential input: a DC servo (noiseless behavioural integrator, 1 Gohm x 1 F, far below
*   every pole of the OTA) sets the differential input so that voutp - voutn equals v(vodt), the
*   target; at 10 Hz its node is an AC ground, so an AC run sees the open-loop gain.
* - Input CM: v(icm), swept by the decks.
* - Output CM: held at 0.9 V by an ideal common-mode loop on vcmc (vcmref + 100 x the output CM
*   error), standing in for the switched-capacitor CMFB, so that the first stage is judged alone.
* - Load: 2 pF per side, the stage's output load in p2.
vvdd vdd 0 dc {vdd}
vlp lp 0 dc {lpmode*vdd}
* reference current, 10 uA by default; signoff's --at iref_val=... or a corner's params sets it
* (signoff repeats its parameters after the deck's text, so its value wins over this default)
.param iref_val = 10u
iiref vdd iref dc {iref_val}
vrst rst 0 dc 0
vrstb rstb 0 dc {vdd}
xbias iref lp vbp vbpc vbnc vicm vcmref vdd 0 bias
xota inp inn outp outn vcmc rst rstb vbp vbpc vbnc vddo 0 ota
* the OTA's own supply current is read here (0 V source)
vddo vdd vddo dc 0
bcm vcmc 0 v = v(vcmref) + 100*((v(outp) + v(outn))/2 - 0.9)
vicmin icm 0 dc 0.6
vodt vodt 0 dc 0
bsv 0 f i = 1e-9*(v(outp) - v(outn) - v(vodt))
rsv f 0 1e9
csv f 0 1
vac acx 0 dc 0 ac 1
binp inp 0 v = v(icm) - 0.5*v(f) + 0.5*v(acx)
binn inn 0 v = v(icm) + 0.5*v(f) - 0.5*v(acx)
clp outp 0 2p
cln outn 0 2p
