* pulses: tracked output of both ranges at four charges each, written for the datasheet plot

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=20 range=0

.control
let failures = vector(2)

* a failed meas leaves the sentinel in place, and that charge then prints no figure
* high gain
foreach q 20 50 100 200
  alterparam qfc = $q
  reset
  tran 0.1n 263n 0 0.2n
  let vbase = 1e30
  let vpeak = 1e30
  meas tran vbase avg v(out) from=20n to=45n
  meas tran vpeak min v(out) from=50n to=263n
  if vbase = 1e30 or vpeak = 1e30
    echo "failed measure in high gain at $q fC"
    let failures[0] = failures[0] + 1
  else
    let amplitude = 1000 * (vbase - vpeak)
    let since_hit_ns = (time - 50n) * 1e9
    let signal_mv = 1000 * (v(out) - vbase)
    wrdata pulse_hg_{$q}.txt since_hit_ns signal_mv
    echo "peak_mv_hg_$q = $&amplitude"
  end
end

* low gain
alterparam range = 1
foreach q 160 400 800 1600
  alterparam qfc = $q
  reset
  tran 0.1n 263n 0 0.2n
  let vbase = 1e30
  let vpeak = 1e30
  meas tran vbase avg v(out) from=20n to=45n
  meas tran vpeak min v(out) from=50n to=263n
  if vbase = 1e30 or vpeak = 1e30
    echo "failed measure in low gain at $q fC"
    let failures[0] = failures[0] + 1
  else
    let amplitude = 1000 * (vbase - vpeak)
    let since_hit_ns = (time - 50n) * 1e9
    let signal_mv = 1000 * (v(out) - vbase)
    wrdata pulse_lg_{$q}.txt since_hit_ns signal_mv
    echo "peak_mv_lg_$q = $&amplitude"
  end
end
let failed_measures = failures[0]
print failed_measures
.endc
.end
