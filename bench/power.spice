* power: supply and bias input, idle, then in power-down

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=0 range=0

.control
* idle
tran 0.5n 1103n 0 1n
meas tran supply avg i(vsupply) from=100n to=1.1u
meas tran volts avg v(vdd) from=100n to=1.1u
let power_mw = 1000 * volts * (20u - supply)
print power_mw

* asleep, supply current only; the wake-up is too long for CI and is run by the wake bench
alterparam asleep = 1
alterparam twake = 3u
reset
tran 2n 2.1u 0 20n
meas tran sleeping avg i(vsupply) from=1u to=2u
let powerdown_uw = -1e6 * sleeping * v(vdd)[0]
print powerdown_uw
.endc
.end
