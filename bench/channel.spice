* channel: 20 fC in high gain, held at the peak and read 1 us later

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=20 range=0

.control
let store = vector(9)

* track run, peak time on the hold capacitor, because out lags it by the buffer
tran 0.1n 263n 0 0.2n
meas tran tpeak min_at v(xchannel.held) from=50n to=263n
meas tran vtrack_base avg v(out) from=20n to=45n
meas tran vtrack_peak min v(out) from=50n to=263n
let store[0] = tpeak
let track_mv = 1000 * (vtrack_base - vtrack_peak)
print track_mv

* held baseline, no charge
let hold_at = tpeak
alterparam thold = $&hold_at
alterparam qfc = 0
reset
tran 0.1n 1153n 0 0.2n
let read_at = store[0] + 1u
meas tran vheld_base find v(out) at=$&read_at
let store[1] = vheld_base

* held pulse, 20 fC, at the peak and 2 ns either side of it
* every carried value stays in store, because reset drops the vectors of the last run
alterparam qfc = 20
let store[5] = 0
let store[6] = -2n
let store[7] = 2n
foreach slot 2 3 4
  let store[8] = store[0] + store[$slot + 3]
  let hold_at = store[8]
  alterparam thold = $&hold_at
  reset
  tran 0.1n 1153n 0 0.2n
  let read_at = store[8] + 1u
  meas tran vheld find v(out) at=$&read_at
  meas tran charge integ i(vstep) from=0 to=200n
  let charge_fc = -charge * 1e15
  let store[$slot] = 1000 * (store[1] - vheld) * 20 / charge_fc
end
let held_mv = store[2]
let held_early_mv = store[3]
let held_late_mv = store[4]
let strobe_slope_pct_per_ns = 100 * (held_late_mv - held_early_mv) / (4 * held_mv)
print charge_fc
print held_mv
print held_early_mv
print held_late_mv
print strobe_slope_pct_per_ns
.endc
.end
