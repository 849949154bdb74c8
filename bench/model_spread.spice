* model spread: tracked output level in both ranges with no charge, one mismatch sample a run

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=0 range=0

.control
let store = vector(2)
tran 0.5n 1003n 0 1n
meas tran level_hg avg v(out) from=800n to=1u
let store[0] = level_hg

alterparam range = 1
reset
tran 0.5n 1003n 0 1n
meas tran level_lg avg v(out) from=800n to=1u
let level_hg = store[0]
echo "baseline $&level_hg $&level_lg" >> spread.txt
.endc
.end
