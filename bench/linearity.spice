* linearity: seven charges a range, each held at the small-signal peak time

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=2 range=0

.control
let store = vector(2)

* high gain, peak time on the hold capacitor from a small charge, because out lags it by the buffer
tran 0.1n 263n 0 0.2n
meas tran tpeak min_at v(xchannel.held) from=50n to=263n
meas tran charge integ i(vstep) from=0 to=200n
let store[0] = tpeak
let hold_at = tpeak
alterparam thold = $&hold_at

* the injection capacitor moves with the cap corner, so the steps are scaled to its measured value
let cinj_measured = -charge / 2e-3
alterparam cinj_nominal = $&cinj_measured
foreach q 0.4 20 50 90 130 170 200
  alterparam qfc = $q
  reset
  tran 0.1n 657n 0 0.2n
  let read_at = store[0] + 500n
  meas tran held find v(out) at=$&read_at
  meas tran charge integ i(vstep) from=0 to=200n
  let charge_fc = -charge * 1e15
  let held_mv = held * 1000
  echo "hg $&charge_fc $&held_mv" >> held.txt
end

* low gain, the same with eight times the charge
alterparam range = 1
alterparam qfc = 16
alterparam thold = 1
reset
tran 0.1n 263n 0 0.2n
meas tran tpeak min_at v(xchannel.held) from=50n to=263n
let store[0] = tpeak
let hold_at = tpeak
alterparam thold = $&hold_at
foreach q 4 160 400 720 1040 1360 1600
  alterparam qfc = $q
  reset
  tran 0.1n 657n 0 0.2n
  let read_at = store[0] + 500n
  meas tran held find v(out) at=$&read_at
  meas tran charge integ i(vstep) from=0 to=200n
  let charge_fc = -charge * 1e15
  let held_mv = held * 1000
  echo "lg $&charge_fc $&held_mv" >> held.txt
end
.endc
.end
