* pileup: two equal hits of half full scale, the second 200 ns and 500 ns after the first

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=100 range=0

.control
* carried values, one entry a range
* a measure that fails leaves 1e99, and no figure is printed from it
let hit_fc = vector(2)
let hit_fc[0] = 100
let hit_fc[1] = 800
let delay = vector(2)
let held_base = vector(2)
let held_alone = vector(2)
let spacing = vector(2)
let spacing[0] = 200n
let spacing[1] = 500n

foreach r 0 1
  set gain = hg
  if $r = 1
    set gain = lg
  end
  alterparam range = $r

  * lone hit, peak on the hold capacitor
  let charge_fc = hit_fc[$r]
  alterparam thold = 1
  alterparam qfc = $&charge_fc
  reset
  tran 0.1n 263n 0 0.2n
  let tpeak = 1e99
  meas tran tpeak min_at v(xchannel.held) from=50n to=263n
  let delay[$r] = tpeak - 50n

  * held baseline and the lone hit, both held at its peak
  foreach charge 0 1
    let hold_at = 50n + delay[$r]
    let charge_fc = $charge * hit_fc[$r]
    alterparam thold = $&hold_at
    alterparam qfc = $&charge_fc
    reset
    tran 0.1n 1153n 0 0.2n
    let read_at = 1050n + delay[$r]
    let vheld = 1e99
    meas tran vheld find v(out) at=$&read_at
    if $charge = 0
      let held_base[$r] = vheld
    else
      let held_alone[$r] = vheld
    end
  end

  * second hit as a second step of vstep (1 mV a fC, as cinj_nominal of 1 pF gives),
  * held at its own peak, the lone hit's delay after it
  foreach slot 0 1
    let first_volts = hit_fc[$r] * 1e-3
    let both_volts = 2 * hit_fc[$r] * 1e-3
    let second_start = 49.5n + spacing[$slot]
    let second_end = 50.5n + spacing[$slot]
    let hold_at = 50n + spacing[$slot] + delay[$r]
    let stop = 1353n + 300n * $slot
    alterparam thold = $&hold_at
    reset
    alter @vstep[pwl] = [ 0 0 49.5n 0 50.5n $&first_volts $&second_start $&first_volts $&second_end $&both_volts ]
    tran 0.1n $&stop 0 0.2n
    let read_at = 1050n + spacing[$slot] + delay[$r]
    let vheld = 1e99
    meas tran vheld find v(out) at=$&read_at
    let after_ns = spacing[$slot] * 1e9
    if vheld gt 1e98 or delay[$r] gt 1e98 or held_base[$r] gt 1e98 or held_alone[$r] gt 1e98
      echo "pileup_{$&after_ns}ns_{$gain}_pct not measured"
    else
      let error_pct = 100 * (held_alone[$r] - vheld) / (held_base[$r] - held_alone[$r])
      echo "pileup_{$&after_ns}ns_{$gain}_pct = $&error_pct"
    end
  end
end
.endc
.end
