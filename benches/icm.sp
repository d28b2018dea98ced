* vensettle icm bench: the input common-mode window of the OTA (row icm_window) and its margin.
* The OTA and bias stand alone (ota_fixture.inc). The input CM is stepped 10 mV at a time around
* the bias's own vicm, in both modes. At each step: the open-loop differential gain at 10 Hz, and the
* OTA's supply current. Window edges:
* - lower: the input CM at which the gain has fallen 3 dB from its value at vicm (the input pair
*   leaves saturation);
* - upper: the input CM at which the tail current has fallen 5% from its value at vicm, with the
*   output CM held (the tail leaves saturation). A 3 dB gain test does not find this edge: as the
*   tail current falls, gm ro of the pair and cascodes rises, so the gain holds up well past it
*   (second plan review, case 1). The tail current is the OTA's supply current less its value with
*   the input pair cut off (input CM at vdd), since the other branches are current sources from vbp.
* margin_mv = 1000 min(vicm - lower, upper - vicm), the worse of the two modes. The upper edge by
* the 3 dB gain test is printed beside it (icm_hi_gain_v) for comparison.
.param lpmode = 0
.include ota_fixture.inc
.csparam vdd_ = {vdd}
.control
set noaskquit
* values that must outlive each analysis's plot are kept in shell variables (set) and in the
* const plot
setplot const
let margin_mv = 1
let first = 1
foreach lpm 0 1
  alter vlp dc = $lpm * $&vdd_
  alter vicmin dc = $&vdd_
  op
  let tmp = i(vddo)
  set irest = $&tmp
  let tmp = v(vicm)
  set vop = $&tmp
  alter vicmin dc = $vop
  op
  let tmp = i(vddo) - $irest
  set itail0 = $&tmp
  ac lin 1 10 10
  let tmp = abs(v(outp) - v(outn))
  set a0 = $&tmp
  setplot const
  let lo = -1
  let hi = -1
  let hig = -1
  * downwards: gain 3 dB below its value at vicm
  let vv = $vop
  while vv > 0.0
    let vv = vv - 0.01
    alter vicmin dc = $&vv
    op
    ac lin 1 10 10
    let tmp = abs(v(outp) - v(outn))
    set aa = $&tmp
    setplot const
    if $aa < $a0/sqrt(2)
      let lo = vv
      break
    end
  end
  * upwards: tail current 5% below its value at vicm; gain 3 dB below, for comparison
  let vv = $vop
  while vv < vdd_ - 0.01
    let vv = vv + 0.01
    alter vicmin dc = $&vv
    op
    let tmp = i(vddo) - $irest
    set it = $&tmp
    ac lin 1 10 10
    let tmp = abs(v(outp) - v(outn))
    set aa = $&tmp
    setplot const
    if $it < 0.95*$itail0
      if hi < 0
        let hi = vv
      end
    end
    if $aa < $a0/sqrt(2)
      if hig < 0
        let hig = vv
      end
    end
    if hi > 0
      if hig > 0
        break
      end
    end
  end
  let m = $vop - lo
  if hi - $vop < m
    let m = hi - $vop
  end
  if lo < 0
    let m = -1
  end
  if hi < 0
    let m = -1
  end
  if $lpm = 0
    let vicm_v = $vop
    let icm_lo_v = lo
    let icm_hi_v = hi
    let icm_hi_gain_v = hig
    let itail_ua = 1e6*$itail0
    let a0_db = 20*log10($a0)
    print vicm_v icm_lo_v icm_hi_v icm_hi_gain_v itail_ua a0_db
  else
    let lp_vicm_v = $vop
    let lp_icm_lo_v = lo
    let lp_icm_hi_v = hi
    let lp_icm_hi_gain_v = hig
    let lp_itail_ua = 1e6*$itail0
    let lp_a0_db = 20*log10($a0)
    print lp_vicm_v lp_icm_lo_v lp_icm_hi_v lp_icm_hi_gain_v lp_itail_ua lp_a0_db
  end
  if first = 1
    let margin_mv = 1000*m
    let first = 0
  else
    if 1000*m < margin_mv
      let margin_mv = 1000*m
    end
  end
end
print margin_mv
.endc
.end
