* wake: time from the release of power-down until the channel reads again

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=20 range=0

.control
* carried values
* a measure that fails leaves 1e99, and no figure is printed from it
* reference: delay to the peak, tracked level, held baseline, held pulse, all awake
* search: last failing arrival, first passing arrival, trial, failed measures, arrival
let reference = 0 * vector(4)
let search = 0 * vector(5)
let supply = 0 * vector(2)

* awake pulse, peak on the hold capacitor
tran 0.1n 263n 0 0.2n
let tpeak = 1e99
meas tran tpeak min_at v(xchannel.held) from=50n to=263n
let level = 1e99
meas tran level avg v(out) from=20n to=45n
let reference[0] = tpeak - 50n
let reference[1] = level

* awake held baseline and pulse, with the 20 ns largest step of the waking runs, because
* the step moves the held value by about 1% and must be the same in both
foreach charge 0 20
  let hold_at = 50n + reference[0]
  alterparam thold = $&hold_at
  alterparam qfc = $charge
  reset
  tran 0.1n 1153n 0 20n
  let read_at = 1050n + reference[0]
  let vheld = 1e99
  meas tran vheld find v(out) at=$&read_at
  if $charge = 0
    let reference[2] = vheld
  else
    let reference[3] = vheld
  end
end

* awake at first, powered down at 1 us and released at 201 us, no charge. The clamp
* holds in at vdd from the entry on, so the pad sleeps in the same state however long
* the sleep.
* the last time out is off by more than 1 mV, or by more than 100 mV (a tenth of the
* range), is read from the waveform, so that no failed measure voids the run
alterparam thold = 1
alterparam qfc = 0
reset
op
let supply[0] = v(vdd)
let high = supply[0]
alter @vpowerdown[pwl] = [ 0 0 0.9995u 0 1.0005u $&high 200.9995u $&high 201.0005u 0 1 0 ]
tran 0.1n 401.3u 0 20n
let error = abs(v(out) - reference[1])
let awake = time gt 201u
let over = error gt 1m
let settled = vecmax(time * over)
let far = error gt 100m
let gross = vecmax(time * far)
let rise = vecmax(awake * (v(out) - reference[1]))
let fall = vecmax(awake * (reference[1] - v(out)))
if reference[1] gt 1e98 or settled gt 351u
  echo "wake_baseline_us not measured, out not within 1 mV of the awake level by 150 us after the release"
else
  let wake_baseline_us = 0
  if settled gt 201u
    let wake_baseline_us = (settled - 201u) * 1e6
  end
  echo "wake_baseline_us = $&wake_baseline_us"
end
if reference[1] gt 1e98 or gross gt 351u
  echo "wake_range_us not measured, out not within 100 mV of the awake level by 150 us after the release"
else
  let wake_range_us = 0
  if gross gt 201u
    let wake_range_us = (gross - 201u) * 1e6
  end
  echo "wake_range_us = $&wake_range_us"
end
if reference[1] gt 1e98
  echo "wake_rise_mv not measured"
  echo "wake_fall_mv not measured"
else
  let wake_rise_mv = 1000 * rise
  let wake_fall_mv = 1000 * fall
  echo "wake_rise_mv = $&wake_rise_mv"
  echo "wake_fall_mv = $&wake_fall_mv"
end

* 20 fC arriving a delay after the same release, held at the awake peak delay.
* A grid of 10 us up to 90 us brackets the last arrival that misses 1%, and five
* halvings narrow it.
let search[0] = -1
let search[1] = 1e99
alterparam qfc = 20
while search[2] lt 15
  if search[2] lt 10
    let search[4] = search[2] * 10u
  else
    let search[4] = (search[0] + search[1]) / 2
  end
  let arrival = 201u + search[4]
  let hold_at = arrival + reference[0]
  let stop = hold_at + 1.0503u
  alterparam tinj = $&arrival
  alterparam thold = $&hold_at
  reset
  let high = supply[0]
  alter @vpowerdown[pwl] = [ 0 0 0.9995u 0 1.0005u $&high 200.9995u $&high 201.0005u 0 1 0 ]
  tran 0.1n $&stop 0 20n
  let read_at = 201u + search[4] + reference[0] + 1u
  let vheld = 1e99
  meas tran vheld find v(out) at=$&read_at
  if vheld gt 1e98
    let search[3] = search[3] + 1
  end
  let within = abs(vheld - reference[3]) le 0.01 * (reference[2] - reference[3])
  if search[2] lt 10
    if not within
      let search[0] = search[4]
      let search[1] = search[4] + 10u
    end
  else
    if within
      let search[1] = search[4]
    else
      let search[0] = search[4]
    end
  end
  let search[2] = search[2] + 1
  * no miss on the grid, or a miss at its last point, leaves nothing to halve
  if search[2] = 10 and (search[0] lt 0 or search[0] gt 85u)
    let search[2] = 15
  end
end
if search[3] gt 0 or reference[0] gt 1e98 or reference[2] gt 1e98 or reference[3] gt 1e98
  echo "wake_pulse_us not measured, a measure failed"
else
  if search[0] gt 85u
    echo "wake_pulse_us not measured, still off by more than 1% at 90 us"
  else
    if search[0] lt 0
      let wake_pulse_us = 0
    else
      let wake_pulse_us = search[1] * 1e6
    end
    echo "wake_pulse_us = $&wake_pulse_us"
  end
end
.endc
.end
