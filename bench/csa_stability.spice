* csa stability: loop gain of the csa by Tian's method, loaded by the shaper, at cdet

.include ../spice/shaper.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/csa_bias.spice
.include ../build/xschem/shaper_rc.spice
.include ../build/xschem/opamp.spice

.param cdet=33p range=0

vsupply vdd 0 {vdd}
cdet in 0 {cdet}
ibias 0 ibias dc 20u
rbias ibias 0 10meg
vpowerdown powerdown_drive 0 0
rpowerdown powerdown_drive powerdown 10k
vrange range_drive 0 {range*vdd}
rrange range_drive range 10k

* the csa and the stage that it drives, as in ishape; the buffer's bias output is left open
xbias ibias powerdown iref_csa iref_a1 iref_a2 iref_a3 vref vdd 0 bias
xcsa_bias iref_csa nsink pload ncas vdd 0 csa_bias
xcsa in csa_x csa_out nsink pload ncas vdd 0 csa
xshaper csa_out shaped range vref iref_a1 iref_a2 sum1 sum1 sum2 sum2 vdd 0 shaper
xwire1 csa_out 0 cparasitic c=40f
xwire4 vref 0 cparasitic c=100f

* loop opened between fb and in: a series source from x to y and a current into x
vprobe in csa_x dc 0 ac 0
iprobe 0 csa_x dc 0 ac 0

.control
* voltage injection, then current injection
* the phase is known only to a multiple of 360 degrees, so it is folded into (-360, 0] degrees
alter @vprobe[acmag] = 1
ac dec 20 100 10g
let tv = -v(csa_x) / v(in)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 10g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_phase = loop_phase - 360 * ceil(loop_phase / 360)
meas ac crossing when loop_mag=1 fall=last
meas ac phase_csa find loop_phase at=$&crossing
let pm_csa_deg = 180 + phase_csa
let unity_mhz = crossing / 1e6
print pm_csa_deg
print unity_mhz
.endc
.end
