* overload: ten times full scale in each range, tracked, rise above the baseline, recovery and dip

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=2000 range=0

.control
* carried values, one entry a range
* a measure that fails leaves 1e99, and no figure is printed from it
let full_scale_fc = vector(2)
let full_scale_fc[0] = 200
let full_scale_fc[1] = 1600
let lobe = vector(2)

foreach r 0 1
  set gain = hg
  if $r = 1
    set gain = lg
  end
  alterparam range = $r
  let charge_fc = 10 * full_scale_fc[$r]
  alterparam qfc = $&charge_fc
  reset
  tran 0.1n 40.3u 0 10n

  * the maximum is taken from the start of the baseline window, so it is never below the
  * baseline and reads the baseline's own ripple when out does not rise
  let vbase = 1e99
  let vtop = 1e99
  let held_base = 1e99
  let held_top = 1e99
  meas tran vbase avg v(out) from=20n to=45n
  meas tran vtop max v(out) from=20n to=40.3u
  meas tran held_base avg v(xchannel.held) from=20n to=45n
  meas tran held_top max v(xchannel.held) from=20n to=40.3u
  if vbase gt 1e98 or vtop gt 1e98
    let lobe[$r] = 1e99
    echo "lobe_{$gain}_mv not measured"
  else
    let lobe[$r] = 1000 * (vtop - vbase)
    let lobe_mv = lobe[$r]
    echo "lobe_{$gain}_mv = $&lobe_mv"
  end
  if held_base gt 1e98 or held_top gt 1e98
    echo "held_rise_{$gain}_mv not measured"
  else
    let held_rise_mv = 1000 * (held_top - held_base)
    echo "held_rise_{$gain}_mv = $&held_rise_mv"
  end

  * back once out stays within 10 mV of its level before the hit
  let error = abs(v(out) - vbase)
  let settled = 1e99
  let late = 1e99
  meas tran settled when error=10m fall=last
  meas tran late max error from=38u to=40.3u
  if settled gt 1e98 or vbase gt 1e98 or late gt 10m
    echo "recovery_{$gain}_us not measured, out not back within 10 mV by 38 us"
  else
    let recovery_us = (settled - 50n) * 1e6
    echo "recovery_{$gain}_us = $&recovery_us"
  end

  * back within 1 mV. The crossing is searched only once out has come back, because a
  * failed measure would void the run and with it lobe_mv.
  let settled_fine = 1e99
  let late_fine = 1e99
  meas tran late_fine max error from=38u to=40.3u
  if vbase lt 1e98 and late_fine lt 1m
    meas tran settled_fine when error=1m fall=last
  end
  if settled_fine gt 1e98
    echo "recovery_1mv_{$gain}_us not measured, out not back within 1 mV by 38 us"
  else
    let recovery_fine_us = (settled_fine - 50n) * 1e6
    echo "recovery_1mv_{$gain}_us = $&recovery_fine_us"
  end

  * lowest output of a1, whose clamp conducts only near vss
  let a1_low = 1e99
  meas tran a1_low min v(xchannel.xcore.xshaper.out1) from=20n to=40.3u
  if a1_low gt 1e98
    echo "a1_low_{$gain}_v not measured"
  else
    echo "a1_low_{$gain}_v = $&a1_low"
  end

  * in low gain the csa rests on its rail for microseconds, and out sits under its
  * baseline meanwhile. The window opens 300 ns after the hit, once the pulse has passed.
  if $r = 1
    let vlow = 1e99
    meas tran vlow min v(out) from=350n to=40.3u
    if vbase gt 1e98 or vlow gt 1e98
      echo "dip_lg_mv not measured"
    else
      let dip_mv = 1000 * (vbase - vlow)
      echo "dip_lg_mv = $&dip_mv"
    end
  end
end

* the row takes the larger rise of the two ranges
if lobe[0] gt 1e98 or lobe[1] gt 1e98
  echo "lobe_mv not measured"
else
  let lobe_mv = lobe[0]
  if lobe[1] gt lobe[0]
    let lobe_mv = lobe[1]
  end
  echo "lobe_mv = $&lobe_mv"
end
.endc
.end
