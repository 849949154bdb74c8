* pad, charge injection, bench controls and line load around one channel

.param cdet=33p range=0 qfc=20 tinj=50n thold=1 holding=0 asleep=0 twake=1 ileak=0
.param cinj_nominal=1p

vsupply vdd 0 {vdd}

* pad and charge injection, 1 ns step through a 50 ohm source
cdet in 0 {cdet}

* pad leakage, positive into in as a p-on-n pad's reverse current
ipad 0 in dc {ileak}

* shot noise of the leakage, 2q|ileak| into in, which the ideal ipad lacks in .noise.
* rshot makes the thermal noise of 2q x 1 nA and tc1 keeps it at 300.15 K whatever
* the run's temperature, because its resistance then grows in step with kelvin. vshot
* shorts it, so it carries no dc, and fshot copies its current into in scaled to
* |ileak|, so nothing changes at ileak = 0.
.param shot_reference=1n
rshot shot 0 {2 * 1.380649e-23 * 300.15 / (1.602177e-19 * shot_reference)} tc1={1 / 300.15}
vshot shot 0 dc 0
fshot 0 in vshot {sqrt(abs(ileak) / shot_reference)}
vstep step 0 dc 0 pwl(0 0 {tinj-0.5n} 0 {tinj+0.5n} {qfc*1e-15/cinj_nominal}) ac 0
rstep step step_drive 50
xcinj step_drive in cap_cmim w=25.8e-6 l=25.8e-6 m=1

* bias current, 10 Mohm source
ibias 0 ibias dc 20u
rbias ibias 0 10meg

* controls through 10 kohm, hold with 1 ns edges, or held from the start with holding=1
vhold hold_drive 0 dc {holding*vdd} pwl(0 {holding*vdd} {thold-0.5n} {holding*vdd} {thold+0.5n} {vdd})
rhold hold_drive hold 1k
vrange range_drive 0 {range*vdd}
rrange range_drive range 10k
vpowerdown powerdown_drive 0 dc 0 pwl(0 {asleep*vdd} {twake-0.5n} {asleep*vdd} {twake+0.5n} 0)
rpowerdown powerdown_drive powerdown 10k

* line to the multiplexer
cline out 0 2p
