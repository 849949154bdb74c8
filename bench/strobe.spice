* strobe: held amplitude against the hold instant, from 10 ns early to 10 ns late

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=20 range=0

.control
* carried values, one entry a range
* a measure that fails leaves 1e99, and no figure is printed from it
let pulse_fc = vector(2)
let pulse_fc[0] = 20
let pulse_fc[1] = 160
let tpeak_held = vector(2)
let held_base = vector(2)
let held_peak = vector(2)
let offset = vector(2)

foreach r 0 1
  set gain = hg
  if $r = 1
    set gain = lg
  end
  alterparam range = $r

  * tracked pulse, peak on the hold capacitor
  let charge_fc = pulse_fc[$r]
  alterparam thold = 1
  alterparam qfc = $&charge_fc
  reset
  tran 0.1n 263n 0 0.2n
  let tpeak = 1e99
  meas tran tpeak min_at v(xchannel.held) from=50n to=263n
  let tpeak_held[$r] = tpeak

  * held baseline and the pulse held at its peak
  foreach charge 0 1
    let hold_at = tpeak_held[$r]
    let charge_fc = $charge * pulse_fc[$r]
    alterparam thold = $&hold_at
    alterparam qfc = $&charge_fc
    reset
    tran 0.1n 1153n 0 0.2n
    let read_at = tpeak_held[$r] + 1u
    let vheld = 1e99
    meas tran vheld find v(out) at=$&read_at
    if $charge = 0
      let held_base[$r] = vheld
    else
      let held_peak[$r] = vheld
    end
  end

  * early and late holds, each as a share of the held peak
  foreach sign -1 1
    set side = early
    if $sign gt 0
      set side = late
    end
    foreach step 10 8 6 4 2
      let offset[0] = $sign * $step * 1n
      let hold_at = tpeak_held[$r] + offset[0]
      alterparam thold = $&hold_at
      reset
      tran 0.1n 1153n 0 0.2n
      let read_at = tpeak_held[$r] + offset[0] + 1u
      let vheld = 1e99
      meas tran vheld find v(out) at=$&read_at
      if vheld gt 1e98 or tpeak_held[$r] gt 1e98 or held_base[$r] gt 1e98 or held_peak[$r] gt 1e98
        echo "strobe_{$gain}_{$side}_{$step}ns_pct not measured"
      else
        let share_pct = 100 * (held_base[$r] - vheld) / (held_base[$r] - held_peak[$r])
        echo "strobe_{$gain}_{$side}_{$step}ns_pct = $&share_pct"
      end
    end
  end
end
.endc
.end
