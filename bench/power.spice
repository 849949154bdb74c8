* power: supply and bias input, idle, then in power-down

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=0 range=0

.control
* carried values
* a measure that fails leaves 1e99, and no figure is printed from it
* store: supply voltage, current after entering power-down, settled current, strobed
let store = 0 * vector(4)
let store[1] = 1e99
let store[2] = 1e99
let store[3] = 1e99

* idle
tran 0.5n 1103n 0 1n
let supply = 1e99
meas tran supply avg i(vsupply) from=100n to=1.1u
let volts = 1e99
meas tran volts avg v(vdd) from=100n to=1.1u
let store[0] = volts
if supply gt 1e98 or volts gt 1e98
  echo "power_mw not measured"
else
  let power_mw = 1000 * volts * (20u - supply)
  echo "power_mw = $&power_mw"
end

* power-down asserted at 1 us on an awake channel, supply read 90 to 100 us later
* the gate filters of the blocks empty through diodes, so the current falls about as
* 1/t, and the window is fixed by time
let high = store[0]
alter @vpowerdown[pwl] = [ 0 0 0.9995u 0 1.0005u $&high 1 $&high ]
tran 2n 101.3u 0 20n
let entered = 1e99
meas tran entered avg i(vsupply) from=91u to=101u
* the last time over 1 uA, from the waveform, so that no failed measure voids the run
let over = -i(vsupply) gt 1u
let edge = vecmax(time * over)
if entered gt 1e98
  echo "powerdown_entry_ua not measured"
else
  let store[1] = -1e6 * entered
  let powerdown_entry_ua = store[1]
  echo "powerdown_entry_ua = $&powerdown_entry_ua"
end
if edge gt 100u
  echo "powerdown_entry_us not measured, the supply is not under 1 uA by 100 us"
else
  let powerdown_entry_us = (edge - 1u) * 1e6
  echo "powerdown_entry_us = $&powerdown_entry_us"
end

* the same entry with hold strobed every 2 us, as a sleeping chip's sequencer may go on
* doing, because the hold cell's drivers draw the charge of their gates at each edge
let high = store[0]
alter @vpowerdown[pwl] = [ 0 0 0.9995u 0 1.0005u $&high 1 $&high ]
* hold high for 1 us of every 2, from 1 us on
let strobe = 0 * vector(408)
let period = 0
while period lt 51
  let rise = 2u * period + 1u
  let strobe[8 * period] = rise - 0.5n
  let strobe[8 * period + 2] = rise + 0.5n
  let strobe[8 * period + 3] = high
  let strobe[8 * period + 4] = rise + 1u - 0.5n
  let strobe[8 * period + 5] = high
  let strobe[8 * period + 6] = rise + 1u + 0.5n
  let period = period + 1
end
alter @vhold[pwl] = strobe
tran 2n 101.3u 0 20n
let strobed = 1e99
meas tran strobed avg i(vsupply) from=91u to=101u
if strobed gt 1e98
  echo "powerdown_strobed_ua not measured"
else
  let store[3] = -1e6 * strobed
  let powerdown_strobed_ua = store[3]
  echo "powerdown_strobed_ua = $&powerdown_strobed_ua"
end

* the state that a long power-down settles to, 580 to 600 us after its entry. The
* operating point solved with powerdown high is not used, because at some corners it
* fails and ngspice's fallback leaves the pad far from its rest.
let high = store[0]
reset
alter @vpowerdown[pwl] = [ 0 0 0.9995u 0 1.0005u $&high 1 $&high ]
tran 10n 601u 0 500n
let sleeping = 1e99
meas tran sleeping avg i(vsupply) from=581u to=601u
if sleeping gt 1e98
  echo "powerdown_settled_ua not measured"
else
  let store[2] = -1e6 * sleeping
  let powerdown_settled_ua = store[2]
  echo "powerdown_settled_ua = $&powerdown_settled_ua"
end

* the largest of the three
if store[1] gt 1e98 or store[2] gt 1e98 or store[3] gt 1e98
  echo "powerdown_ua not measured"
else
  let powerdown_ua = store[1]
  if store[2] gt powerdown_ua
    let powerdown_ua = store[2]
  end
  if store[3] gt powerdown_ua
    let powerdown_ua = store[3]
  end
  echo "powerdown_ua = $&powerdown_ua"
end
.endc
.end
