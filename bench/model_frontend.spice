* model front end: the channel at mid scale in both ranges, tracked, then held at its peak with and without the charge, held 6 ns after it, and held at the peak over full scale

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=100 range=0

.control
save v(out) v(xchannel.held) v(xchannel.xcore.shaped) vstep#branch

* carried values, one entry a range
let mid_fc = vector(2)
let mid_fc[0] = 100
let mid_fc[1] = 800
let full_fc = vector(2)
let full_fc[0] = 200
let full_fc[1] = 1600
let tpeak = vector(2)
let reference = vector(2)
let scale = vector(2)
let peak = vector(2)

* meas keeps six digits, so levels on held are taken against the range's tracked
* baseline, and the small pedestal and buffer offset keep their own digits
foreach r 0 1
  set gain = hg
  if $r = 1
    set gain = lg
  end
  alterparam range = $r

  * tracked pulse at mid scale, peak timed on the hold capacitor
  let set_fc = mid_fc[$r]
  alterparam qfc = $&set_fc
  alterparam thold = 1
  reset
  tran 0.1n 353n 0 0.2n
  meas tran injected integ i(vstep) from=0 to=200n
  meas tran tpeak_run min_at v(xchannel.held) from=50n to=353n
  meas tran base_run avg v(xchannel.held) from=20n to=45n
  let tpeak[$r] = tpeak_run
  let reference[$r] = base_run
  let held_less = v(xchannel.held) - reference[$r]
  meas tran peak_run min held_less from=50n to=353n
  let peak[$r] = peak_run
  let charge_fc = -injected * 1e15
  let scale[$r] = mid_fc[$r] / charge_fc
  echo "{$gain}_charge_fc $&charge_fc" >> frontend.txt
  linearize v(xchannel.xcore.shaped) v(xchannel.held) v(out)
  wrdata pulse_{$gain}.txt v(xchannel.xcore.shaped) v(xchannel.held) v(out)

  * held at that peak, with the charge and with none, read 150 ns later
  foreach loaded 1 0
    let set_fc = $loaded * mid_fc[$r]
    let hold_at = tpeak[$r]
    let stop = tpeak[$r] + 200n
    alterparam qfc = $&set_fc
    alterparam thold = $&hold_at
    reset
    tran 0.1n $&stop 0 0.2n
    let read_at = tpeak[$r] + 150n
    let held_less = v(xchannel.held) - reference[$r]
    let out_less = v(out) - v(xchannel.held)
    meas tran after find held_less at=$&read_at
    meas tran buffer_step find out_less at=$&read_at
    if $loaded = 1
      let before = peak[$r]
    else
      meas tran before avg held_less from=20n to=45n
    end
    let level = reference[$r] + before
    let pedestal = after - before
    echo "hold $gain $&level $&pedestal $&buffer_step" >> hold.txt
  end

  * held 6 ns after the peak, where the pulse falls fast enough to time the switch
  let hold_at = tpeak[$r] + 6n
  let stop = hold_at + 60n
  let set_fc = mid_fc[$r]
  alterparam qfc = $&set_fc
  alterparam thold = $&hold_at
  reset
  tran 0.1n $&stop 0 0.2n
  let hold_at = tpeak[$r] + 6n
  let read_at = hold_at + 50n
  meas tran after find v(xchannel.held) at=$&read_at
  echo "aperture $gain $&hold_at $&after" >> aperture.txt

  * Over full scale, held at the same instant and read 50 ns later on the capacitor,
  * with the run cut short because the clipped shaper behind the switch is slow to
  * simulate. The step is scaled to the nominal charge by the mid-scale run, since
  * the injection capacitor follows the corner.
  foreach times 1.5 1.7 1.9 2.2 2.6 3.2 4.5 6.5 10
    let set_fc = $times * full_fc[$r] * scale[$r]
    let hold_at = tpeak[$r]
    let stop = tpeak[$r] + 60n
    alterparam qfc = $&set_fc
    alterparam thold = $&hold_at
    reset
    tran 0.1n $&stop 0 0.2n
    let read_at = tpeak[$r] + 50n
    let stop = tpeak[$r] + 60n
    meas tran injected integ i(vstep) from=0 to=$&stop
    meas tran after find v(xchannel.held) at=$&read_at
    let charge_fc = -injected * 1e15
    let hold_at = tpeak[$r]
    echo "clip $gain $&charge_fc $&hold_at $&after" >> clip.txt
  end
end

* droop of a baseline held for 10 us in high gain, with a longer step because
* nothing moves in hold
alterparam range = 0
alterparam qfc = 0
alterparam thold = 150n
reset
tran 0.1n 10.4u 0 10n
let held_less = v(xchannel.held) - reference[0]
meas tran held_early find held_less at=250n
meas tran held_late find held_less at=10.15u
let droop = (held_late - held_early) / 9.9u
echo "droop $&droop" >> hold.txt
.endc
.end
