* switches: on-resistance of the sampler's transmission gates at the corner's vdd and temperature
* The sampler cell alone, phases held DC. Each TG carries a 1 mV drop forced by two sources, and
* Ron = 1 mV / I is swept over the node voltage: 0.5..1.3 V for the input TGs, the p2 bottom-plate
* short and the p1 output short; 0.3..1.3 V for the p1e summing-node switches (vicm: 0.66 V at
* ss_cold to 1.23 V at ff_cold). The worst point of each sweep is printed, with the time constants
* of the architecture's budgets:
*   tau_in_ns  = Ron(input TG) x 2.4 pF (Cs)                  budget <= 12 ns at ss, 1.62 V
*   tau_bp_ns  = Ron(bottom-plate short) x 1.2 pF (Cs in series) budget <= 2 ns
*   tau_out_ns = Ron(output short) x 1.35 pF (half of about 2.7 pF a side: SAR 1 pF, Cf 1.2 pF,
*                CMFB sense 0.1 pF, bottom plates 0.4 pF), the differential reset
*   out_reset_log10 = log10 of the reset residual exp(-120 ns / tau_out) (budget <= -4), the
*                     OTA's own output conductance left out (it only shortens the reset)
*   tau_samp_ns = (Ron(input TG) + Ron(p1e switch at the same sweep point)) x 2.4 pF, the series
*                 path that charges Cs while p1e is closed, worst over the sweep; budget <= 12 ns
*                 like the input TG's (a 1 mV residue of it at the end of p1 read as 0.5% of gain
*                 error at ss_hot: design failures notes)
vsup vdd 0 {vdd}
vgnd vss 0 0
vhi hi 0 {vdd}
* vs sweeps 0.5..1.3 V in 10 mV steps; vm is vicm, 0.3..1.3 V, mapped from it
.param vmlo = 0.3 vmk = 1.25
.csparam vmlo = {vmlo}
.csparam vmk = {vmk}
vs vs 0 0.9
bm vm 0 v = {vmlo} + (v(vs) - 0.5) * {vmk}

* xa: p1 and p1e closed, p2 open. Input TGs: vinp/vinn at vs, bp/bn at vs + 1 mV.
* p1e switches: vicm at vm, sp/sn at vm + 1 mV. Output short: voutp at vs, voutn at vs + 1 mV.
vina ina vs 0
vinna inna vs 0
vbpa bpa vs 1m
vbna bna vs 1m
vica ica vm 0
vspa spa vm 1m
vsna sna vm 1m
vopa opa vs 0
vona ona vs 1m
xa ina inna spa sna bpa bna opa ona ica hi 0 hi 0 0 hi vdd vss sampler

* xb: p2 closed, p1 and p1e open. Bottom-plate short: bp at vs, bn at vs + 1 mV.
vbpb bpb vs 0
vbnb bnb vs 1m
xb vs vs vm vm bpb bnb vs vs vm 0 hi 0 hi hi 0 vdd vss sampler

.options reltol=1e-6 abstol=1e-15
.control
dc vs 0.5 1.3 0.01
* current out of the +1 mV source's positive node is -i(source)
let r_inp  = 1e-3 / abs(i(vbpa))
let r_inn  = 1e-3 / abs(i(vbna))
let r_sump = 1e-3 / abs(i(vspa))
let r_sumn = 1e-3 / abs(i(vsna))
let r_out  = 1e-3 / abs(i(vona))
let r_bp   = 1e-3 / abs(i(vbnb))
let r_in = (r_inp gt r_inn) * r_inp + (r_inp le r_inn) * r_inn
let r_sum = (r_sump gt r_sumn) * r_sump + (r_sump le r_sumn) * r_sumn
let tg_in_ron_kohm = vecmax(r_in) / 1e3
let tg_sum_ron_kohm = vecmax(r_sum) / 1e3
let tg_bp_ron_kohm = vecmax(r_bp) / 1e3
let tg_out_ron_kohm = vecmax(r_out) / 1e3
let tau_in_ns = tg_in_ron_kohm * 1e3 * 2.4e-12 * 1e9
let tau_bp_ns = tg_bp_ron_kohm * 1e3 * 1.2e-12 * 1e9
let tau_out_ns = tg_out_ron_kohm * 1e3 * 1.35e-12 * 1e9
let out_reset_log10 = -120 / tau_out_ns / 2.302585
let tau_samp_ns = vecmax(r_in + r_sum) * 2.4e-12 * 1e9
* where the worst points fall
let vs_in_worst = vecmax((r_in ge vecmax(r_in)) * v(vs))
let vs_bp_worst = vecmax((r_bp ge vecmax(r_bp)) * v(vs))
let vicm_sum_worst = vecmax((r_sum ge vecmax(r_sum)) * v(vm))
echo "tg_in_ron_kohm = $&tg_in_ron_kohm"
echo "tg_bp_ron_kohm = $&tg_bp_ron_kohm"
echo "tg_sum_ron_kohm = $&tg_sum_ron_kohm"
echo "tg_out_ron_kohm = $&tg_out_ron_kohm"
echo "tau_in_ns = $&tau_in_ns"
echo "tau_bp_ns = $&tau_bp_ns"
echo "tau_out_ns = $&tau_out_ns"
echo "out_reset_log10 = $&out_reset_log10"
echo "tau_samp_ns = $&tau_samp_ns"
echo "in_worst_at_v = $&vs_in_worst"
echo "bp_worst_at_v = $&vs_bp_worst"
echo "sum_worst_at_vicm = $&vicm_sum_worst"
* Ron at 0.9 V node voltage (bp, out) and at vicm 0.5 V (sum), the architecture's spot figures
* sweep indices of vs = 0.9 V and of vm = 0.5 V, from the sweep (0.5 V, 10 mV steps) and the mapping
let i09 = floor((0.9 - 0.5) / 0.01 + 0.5)
let r_bp09 = r_bp[i09] / 1e3
let r_out09 = r_out[i09] / 1e3
let i05 = floor((0.5 - vmlo) / vmk / 0.01 + 0.5)
let r_sum05 = r_sum[i05] / 1e3
echo "tg_bp_ron_0v9_kohm = $&r_bp09"
echo "tg_out_ron_0v9_kohm = $&r_out09"
echo "tg_sum_ron_vicm0v5_kohm = $&r_sum05"
.endc
.end
