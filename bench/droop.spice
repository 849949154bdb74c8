* droop: held out 50 us after the hold against 1 us after it, 200 fC in high gain and no charge

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=200 range=0

.control
* carried values
* a measure that fails leaves 1e99, and no figure is printed from it
let tpeak_held = vector(2)

* tracked pulse, peak on the hold capacitor
tran 0.1n 263n 0 0.2n
let tpeak = 1e99
meas tran tpeak min_at v(xchannel.held) from=50n to=263n
let tpeak_held[0] = tpeak

* held for 50 us, with a largest step of 20 ns for the long hold
foreach charge 200 0
  let hold_at = tpeak_held[0]
  alterparam thold = $&hold_at
  alterparam qfc = $charge
  reset
  tran 0.1n 51153n 0 20n
  let early_at = tpeak_held[0] + 1u
  let late_at = tpeak_held[0] + 50u
  let early = 1e99
  let late = 1e99
  meas tran early find v(out) at=$&early_at
  meas tran late find v(out) at=$&late_at
  if early gt 1e98 or late gt 1e98 or tpeak_held[0] gt 1e98
    echo "droop_{$charge}fc_mv not measured"
  else
    let droop_mv = 1000 * (late - early)
    echo "droop_{$charge}fc_mv = $&droop_mv"
  end
end
.endc
.end
