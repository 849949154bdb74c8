* model front end: shaper output at mid scale in both ranges, tracked, with the track-and-hold as its load

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=100 range=0

.control
* high gain, 100 fC
tran 0.1n 353n 0 0.2n
meas tran charge integ i(vstep) from=0 to=200n
let charge_fc = -charge * 1e15
echo "hg_charge_fc $&charge_fc" >> frontend.txt
linearize v(xchannel.xcore.shaped)
wrdata pulse_hg.txt v(xchannel.xcore.shaped)

* low gain, 800 fC
alterparam range = 1
alterparam qfc = 800
reset
tran 0.1n 353n 0 0.2n
meas tran charge integ i(vstep) from=0 to=200n
let charge_fc = -charge * 1e15
echo "lg_charge_fc $&charge_fc" >> frontend.txt
linearize v(xchannel.xcore.shaped)
wrdata pulse_lg.txt v(xchannel.xcore.shaped)
.endc
.end
