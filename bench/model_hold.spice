* model track-and-hold: settling, pedestal and droop of the track-and-hold and its buffer
* pedestal 100 ns after the hold, droop over the 9.9 us after that

.param vdd=3.3 swing=-0.1 thold=400n

vsupply vdd 0 {vdd}

* bias as in the channel, 10 Mohm source
ibias 0 ibias dc 20u
rbias ibias 0 10meg
rpowerdown powerdown 0 10k
xbias ibias powerdown iref_csa iref_a1 iref_a2 iref_a3 vref vdd 0 bias

* input step from the shaper's reference level, 1 ns edge through 50 ohm as A2's output would give
vstep step 0 dc 0 pwl(0 0 99.5n 0 100.5n {swing})
bdrive drive 0 v = v(vref) + v(step)
rdrive drive in 50
xwire2 in 0 cparasitic c=40f

xhold in hold held vdd 0 track_hold
xbuffer held out out iref_a3 vdd 0 buffer
xwire3 out 0 cparasitic c=60f
cline out 0 2p

* hold with 1 ns edges through 1 kohm
vhold hold_drive 0 dc 0 pwl(0 0 {thold-0.5n} 0 {thold+0.5n} {vdd})
rhold hold_drive hold 1k

.control
foreach level -0.1 -0.6
  alterparam swing = $level
  reset
  tran 0.1n 10.45u 0 1n
  meas tran vref avg v(vref) from=50n to=95n
  meas tran in_base avg v(in) from=50n to=95n
  meas tran in_step avg v(in) from=300n to=395n
  meas tran held_base avg v(held) from=50n to=95n
  meas tran held_step avg v(held) from=300n to=395n
  meas tran out_base avg v(out) from=50n to=95n
  meas tran out_step avg v(out) from=300n to=395n
  meas tran out_held find v(out) at=500n
  meas tran out_late find v(out) at=10.4u
  let held_half = (held_base + held_step) / 2
  let out_half = (out_base + out_step) / 2
  meas tran held_cross when v(held)=held_half cross=1
  meas tran out_cross when v(out)=out_half cross=1

  * differences are taken here, because echo keeps six digits
  let held_span = held_step - held_base
  let out_span = out_step - out_base
  let pedestal = out_held - out_step
  let droop = (out_late - out_held) / 9.9u
  let held_delay = held_cross - 100n
  let out_delay = out_cross - 100n
  echo "step $level $&vref $&held_base $&held_span $&out_base $&out_span $&pedestal $&droop $&held_delay $&out_delay" >> hold.txt
end
.endc
.end
