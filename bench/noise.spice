* noise: enc at 33 pF in high gain, .noise at the tracked output over the peak per electron

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=20 range=0

.control
let store = vector(2)

* peak per electron from 20 fC
tran 0.1n 263n 0 0.2n
meas tran vbase avg v(out) from=20n to=45n
meas tran vpeak min v(out) from=50n to=263n
meas tran charge integ i(vstep) from=0 to=200n
let store[0] = (vbase - vpeak) * 1.602177e-19 / (-charge)

* output noise, with every noise component of each device for measure/noise_shares.tcl
noise v(out) vstep dec 20 10k 2g 1
let per_electron = store[0]
let enc_e = onoise_total / per_electron
print enc_e
print all
.endc
.end
