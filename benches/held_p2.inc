* held_p2.inc: the whole stage held in p2 (amplification), for the loop-gain benches: loop.inc
* (the stage's differential and CM loops) and inner_loops.py (the loops inside ota and bias).
* The deck sets lpmode (0 fast, 1 low power) and includes spice/vensettle.spice first.
* Switches held in p2: p2 = vdd, p1 = p1e = 0, complements accordingly; inputs and vcm at 0.9 V;
* 1 pF per side for the SAR; DC paths from dcpath.inc.

vvdd vdd 0 dc {vdd}
vp1 p1 0 dc 0
vp1b p1b 0 dc {vdd}
vp1e p1e 0 dc 0
vp1eb p1eb 0 dc {vdd}
vp2 p2 0 dc {vdd}
vp2b p2b 0 dc 0
vinp inp 0 dc 0.9
vinn inn 0 dc 0.9
vvcm vcm 0 dc 0.9
vlp lp 0 dc {lpmode*vdd}
* reference current, 10 uA by default; signoff's --at iref_val=... or a corner's params sets it
* (signoff repeats its parameters after the deck's text, so its value wins over this default; the
* command benches inner_loops.py and model.py include this file after signoff's header, and so
* repeat signoff's value after it themselves)
.param iref_val = 10u
iiref vdd iref dc {iref_val}

xdut inp inn outp outn vcm iref lp p1 p1b p1e p1eb p2 p2b vdd 0 vensettle
* the SAR's sampling capacitance, 1 pF per side
clp outp 0 1p
cln outn 0 1p

.include dcpath.inc
