* cmfb_check: the passive SC CMFB cell alone, outputs held at a common mode of 0.95 V
* Fast-mode phases (250 ns period, p1 125 ns, p2 120 ns, 2.5 ns non-overlap, 0.2 ns edges).
* vcm = 0.9 V, vcmref = 0.65 V, 0.3 pF of OTA gate load on vcmc. vcmc starts 300 mV under its
* target vcmref + (0.95 - 0.9) = 0.70 V. Printed:
*   vcmc_minus_vcmref_mv   vcmc - vcmref after ncyc cycles (expect +50 mV: the sign of the loop's sense)
*   cmfb_err_final_mv      |vcmc - target| after ncyc cycles
*   cmfb_frac_per_cycle    fraction of the error removed by one p2 (mean of the first five cycles)
*   cmfb_settle_cycles     cycles until |vcmc - target| < 5 mV
* The outputs are held by sources, so this is the cell's own rate; in the stage the OTA moves the
* outputs with vcmc (the step benches print cm_startup_cycles for that).
.param ncyc = 40
.param vcmrefv = 0.65
vsup vdd 0 {vdd}
vgnd vss 0 0
vcm vcm 0 0.9
vref vcmref 0 {vcmrefv}
vop voutp 0 0.95
von voutn 0 0.95
vp1 p1 0 pulse(0 {vdd} 0 0.2n 0.2n 124.8n 250n)
vp1b p1b 0 pulse({vdd} 0 0 0.2n 0.2n 124.8n 250n)
vp2 p2 0 pulse(0 {vdd} 127.7n 0.2n 0.2n 119.8n 250n)
vp2b p2b 0 pulse({vdd} 0 127.7n 0.2n 0.2n 119.8n 250n)
* OTA gate load on vcmc (tracking NMOS and PMOS split), the architecture's estimate
cg vcmc vss 0.3p
xc voutp voutn vcm vcmref vcmc p1 p1b p2 p2b vdd vss cmfb
.ic v(vcmc) = 0.40
.save v(vcmc)
.tran 0.5n 10.1u
.control
run
let target = 0.65 + 0.95 - 0.9
* vcmc sampled in the middle of each p1 (k p2 phases done before sample k)
let e = vector(41)
let k = 0
while k le 40
  let tk = k * 250e-9 + 60e-9
  meas tran vcmc_sample_v find v(vcmc) at=$&tk
  let e[k] = vcmc_sample_v - target
  let k = k + 1
end
let e0 = e[0]
let f5 = 1 - (abs(e[5]) / abs(e[0])) ^ (1/5)
let nset = 0
let k = 40
while k ge 0
  if abs(e[k]) ge 5e-3
    let nset = k + 1
    break
  end
  let k = k - 1
end
let dv = (e[40] + target - 0.65) * 1e3
let ef = abs(e[40]) * 1e3
let e0mv = e0 * 1e3
echo "cmfb_start_err_mv = $&e0mv"
echo "vcmc_minus_vcmref_mv = $&dv"
echo "cmfb_err_final_mv = $&ef"
echo "cmfb_frac_per_cycle = $&f5"
echo "cmfb_settle_cycles = $&nset"
.endc
.end
