* vensettle ota_dc bench: the OTA's open-loop DC gain (design review DR-11), alone with its bias
* (ota_fixture.inc), input CM at the bias's vicm, output CM held at 0.9 V. The DC servo puts the
* differential output at 0 and at +-0.8 V (each side +-0.4 V from 0.9 V); the gain is read at 10 Hz.
* a0_db at 0 V, a0_p04_db and a0_m04_db at +-0.4 V a side, a0_min_db the least of the three, in
* fast mode, and the same with lp_ in front in low-power mode. Plan: A0 >= 75 dB at 0 and >= 72 dB
* at +-0.4 V a side at every corner (gain error share 0.083%).
.param lpmode = 0
.include ota_fixture.inc
.csparam vdd_ = {vdd}
.control
set noaskquit
setplot const
foreach lpm 0 1
  alter vlp dc = $lpm * $&vdd_
  op
  let tmp = v(vicm)
  set vop = $&tmp
  alter vicmin dc = $vop
  set k = 0
  foreach vt 0 0.8 -0.8
    alter vodt dc = $vt
    op
    ac lin 1 10 10
    let tmp = db(abs(v(outp) - v(outn)))
    set g$k = $&tmp
    setplot const
    let k = $k + 1
    set k = $&k
  end
  let amin = $g0
  if $g1 < amin
    let amin = $g1
  end
  if $g2 < amin
    let amin = $g2
  end
  if $lpm = 0
    let a0_db = $g0
    let a0_p04_db = $g1
    let a0_m04_db = $g2
    let a0_min_db = amin
    print a0_db a0_p04_db a0_m04_db a0_min_db
  else
    let lp_a0_db = $g0
    let lp_a0_p04_db = $g1
    let lp_a0_m04_db = $g2
    let lp_a0_min_db = amin
    print lp_a0_db lp_a0_p04_db lp_a0_m04_db lp_a0_min_db
  end
end
.endc
.end
