* stability: loop gain of the csa, a1, a2 and a3 by Tian's method, at cdet and range

.include ../spice/ishape.spice
.include fixture.spice
.param cdet=33p range=0 qfc=0

* the product's core with each loop opened at a probe pair (y drives the amplifier, x returns)
xchannel in csa_x a1_y a1_x a2_y a2_x a3_y out held hold range powerdown ibias vdd 0 ishape_core

* probes: a series source from x to y and a current into x
vprobe_csa in csa_x dc 0 ac 0
iprobe_csa 0 csa_x dc 0 ac 0
vprobe_a1 a1_y a1_x dc 0 ac 0
iprobe_a1 0 a1_x dc 0 ac 0
vprobe_a2 a2_y a2_x dc 0 ac 0
iprobe_a2 0 a2_x dc 0 ac 0
vprobe_a3 a3_y out dc 0 ac 0
iprobe_a3 0 out dc 0 ac 0

.control
* voltage injection in ac1, ac3, ac5, ac7 and current injection in the plot after each
* the phase is known only to a multiple of 360 degrees, so it is folded into (-360, 0] degrees
alter @vprobe_csa[acmag] = 1
ac dec 20 100 10g
let tv = -v(csa_x) / v(in)
alter @vprobe_csa[acmag] = 0
alter @iprobe_csa[acmag] = 1
ac dec 20 100 10g
alter @iprobe_csa[acmag] = 0
let ti = (1 + i(vprobe_csa)) / (-i(vprobe_csa))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_phase = loop_phase - 360 * ceil(loop_phase / 360)
meas ac crossing_csa when loop_mag=1 fall=last
meas ac phase_csa find loop_phase at=$&crossing_csa
let pm_csa_deg = 180 + phase_csa
print pm_csa_deg

alter @vprobe_a1[acmag] = 1
ac dec 20 100 10g
let tv = -v(a1_x) / v(a1_y)
alter @vprobe_a1[acmag] = 0
alter @iprobe_a1[acmag] = 1
ac dec 20 100 10g
alter @iprobe_a1[acmag] = 0
let ti = (1 + i(vprobe_a1)) / (-i(vprobe_a1))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_phase = loop_phase - 360 * ceil(loop_phase / 360)
meas ac crossing_a1 when loop_mag=1 fall=last
meas ac phase_a1 find loop_phase at=$&crossing_a1
let pm_integrator1_deg = 180 + phase_a1
print pm_integrator1_deg

alter @vprobe_a2[acmag] = 1
ac dec 20 100 10g
let tv = -v(a2_x) / v(a2_y)
alter @vprobe_a2[acmag] = 0
alter @iprobe_a2[acmag] = 1
ac dec 20 100 10g
alter @iprobe_a2[acmag] = 0
let ti = (1 + i(vprobe_a2)) / (-i(vprobe_a2))
let loop = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_phase = loop_phase - 360 * ceil(loop_phase / 360)
meas ac crossing_a2 when loop_mag=1 fall=last
meas ac phase_a2 find loop_phase at=$&crossing_a2
let pm_integrator2_deg = 180 + phase_a2
print pm_integrator2_deg

alter @vprobe_a3[acmag] = 1
ac dec 20 100 10g
let tv = -v(out) / v(a3_y)
alter @vprobe_a3[acmag] = 0
alter @iprobe_a3[acmag] = 1
ac dec 20 100 10g
alter @iprobe_a3[acmag] = 0
let ti = (1 + i(vprobe_a3)) / (-i(vprobe_a3))
let loop = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_phase = loop_phase - 360 * ceil(loop_phase / 360)
meas ac crossing_a3 when loop_mag=1 fall=last
meas ac phase_a3 find loop_phase at=$&crossing_a3
let pm_buffer_deg = 180 + phase_a3
print pm_buffer_deg
.endc
.end
