* model points: held amplitudes of the channel for the model's comparison, each of its nominal charge, held at the peak of a tracked pulse, later, or 1 us after an overload, and read 1 us later against the held baseline

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=20 range=0

.control
save v(out) v(xchannel.held) vstep#branch

* tracked pulses: 20 fC and 2 fC in high gain, 1600 fC in low gain
let track_range = vector(3)
let track_range[0] = 0
let track_range[1] = 0
let track_range[2] = 1
let track_fc = vector(3)
let track_fc[0] = 20
let track_fc[1] = 2
let track_fc[2] = 1600
let tpeak = vector(3)

* points: 20 fC at its peak, 2 fC at its peak, 20 fC 3 ns late, 1600 fC at its
* peak, 400 fC and 4000 fC at the peak of 20 fC and of 1600 fC, 2000 fC and
* 16000 fC held 1 us after the injection, and 20 fC 6 ns late
let point_track = vector(9)
let point_track[0] = 0
let point_track[1] = 1
let point_track[2] = 0
let point_track[3] = 2
let point_track[4] = 0
let point_track[5] = 2
let point_track[6] = 0
let point_track[7] = 2
let point_track[8] = 0
let point_fc = vector(9)
let point_fc[0] = 20
let point_fc[1] = 2
let point_fc[2] = 20
let point_fc[3] = 1600
let point_fc[4] = 400
let point_fc[5] = 4000
let point_fc[6] = 2000
let point_fc[7] = 16000
let point_fc[8] = 20
let point_late = 0 * vector(9)
let point_late[2] = 3n
let point_late[8] = 6n
let point_after = 0 * vector(9)
let point_after[6] = 1u
let point_after[7] = 1u
let held_mv = vector(9)
let point_charge_fc = vector(9)
let measured = vector(9)

* last held baseline: its range, its hold instant and its level
let base = vector(3)
let base[1] = -1

* step per fC, from the first tracked run, then from each point's last try
let scale = vector(2)
let scale[0] = 1

* a measure that fails leaves 1e99
foreach k 0 1 2
  let set_range = track_range[$k]
  let set_fc = track_fc[$k] * scale[0]
  alterparam range = $&set_range
  alterparam qfc = $&set_fc
  alterparam thold = 1
  reset
  tran 0.1n 263n 0 0.2n
  let tpeak_run = 1e99
  let injected = 1e99
  meas tran tpeak_run min_at v(xchannel.held) from=50n to=263n
  meas tran injected integ i(vstep) from=0 to=200n
  let tpeak[$k] = tpeak_run
  if $k = 0 and injected lt 1e98
    let scale[0] = -1e-15 * track_fc[0] / injected
  end
end

* A held baseline, then the held pulse, at the same hold instant. The step is
* tried up to three times, each scaled by the charge that the last one gave,
* because the cinj capacitance follows the corner and an overload lifts in.
foreach p 0 4 2 8 1 3 5 6 7
  let k = point_track[$p]
  let set_range = track_range[$&k]
  alterparam range = $&set_range
  let hold_at = tpeak[$&k] + point_late[$p]
  if point_after[$p] gt 0
    let hold_at = 50n + point_after[$p]
  end
  alterparam thold = $&hold_at
  let measured[$p] = 0
  let scale[1] = scale[0]
  foreach try 0 1 2 3
    * a baseline held in the same range at the same instant is the same run
    let k = point_track[$p]
    let hold_at = tpeak[$&k] + point_late[$p]
    if point_after[$p] gt 0
      let hold_at = 50n + point_after[$p]
    end
    let again = 0
    if $try = 0 and base[0] = track_range[$&k] and base[1] = hold_at
      let again = 1
    end
    if $try gt 0 and measured[$p] = 1
      let again = 1
    end
    if again = 0
      let set_fc = 0
      if $try gt 0
        let set_fc = point_fc[$p] * scale[1]
      end
      alterparam qfc = $&set_fc
      let stop = hold_at + 1.003u
      let maximum = 0.2n
      if point_after[$p] gt 0
        let maximum = 5n
      end
      reset
      tran 0.1n $&stop 0 $&maximum
      let k = point_track[$p]
      let hold_at = tpeak[$&k] + point_late[$p]
      if point_after[$p] gt 0
        let hold_at = 50n + point_after[$p]
      end
      let read_at = hold_at + 1u
      let vheld = 1e99
      meas tran vheld find v(out) at=$&read_at
      if $try = 0
        let base[0] = track_range[$&k]
        let base[1] = hold_at
        let base[2] = vheld
      else
        let injected = 1e99
        meas tran injected integ i(vstep) from=0 to=200n
        let charge_fc = -injected * 1e15
        let held_mv[$p] = 1000 * (base[2] - vheld)
        let point_charge_fc[$p] = charge_fc
        if vheld lt 1e98 and injected lt 1e98 and base[2] lt 1e98
          if abs(charge_fc / point_fc[$p] - 1) lt 3m
            let measured[$p] = 1
          else
            let scale[1] = scale[1] * point_fc[$p] / charge_fc
          end
        end
      end
    end
  end
end

* printed only when every measure of the point succeeded
let point_peak_mv = held_mv[0]
let point_small_mv = held_mv[1]
let point_late_mv = held_mv[2]
let point_full_scale_mv = held_mv[3]
let point_clipped_hg_mv = held_mv[4]
let point_clipped_lg_mv = held_mv[5]
let point_tail_hg_mv = held_mv[6]
let point_tail_lg_mv = held_mv[7]
let point_late_6ns_mv = held_mv[8]
if measured[0] = 1
  print point_peak_mv
end
if measured[1] = 1
  print point_small_mv
end
if measured[2] = 1
  print point_late_mv
end
if measured[3] = 1
  print point_full_scale_mv
end
if measured[4] = 1
  print point_clipped_hg_mv
end
if measured[5] = 1
  print point_clipped_lg_mv
end
if measured[6] = 1
  print point_tail_hg_mv
end
if measured[7] = 1
  print point_tail_lg_mv
end
if measured[8] = 1
  print point_late_6ns_mv
end

* the charge that each point injected
let charge_small_fc = point_charge_fc[1]
let charge_full_scale_fc = point_charge_fc[3]
let charge_clipped_hg_fc = point_charge_fc[4]
let charge_clipped_lg_fc = point_charge_fc[5]
let charge_tail_hg_fc = point_charge_fc[6]
let charge_tail_lg_fc = point_charge_fc[7]
print charge_small_fc
print charge_full_scale_fc
print charge_clipped_hg_fc
print charge_clipped_lg_fc
print charge_tail_hg_fc
print charge_tail_lg_fc
.endc
.end
