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
xbias ibias powerdown iref_csa iref_a1 iref_a2 iref_a3 vref enable vdd 0 bias
xcsa_bias iref_csa nsink pload ncas vdd 0 csa_bias
xcsa in csa_x csa_out nsink pload ncas enable vdd 0 csa
xshaper csa_out shaped range vref iref_a1 iref_a2 sum1 sum1 sum2 sum2 vdd 0 shaper
xwire1 csa_out 0 cparasitic c=40f
xwire4 vref 0 cparasitic c=100f

* loop opened between fb and in: a series source from x to y and a current into x
vprobe in csa_x dc 0 ac 0
iprobe 0 csa_x dc 0 ac 0

.control
* voltage injection, then current injection
alter @vprobe[acmag] = 1
ac dec 40 100 10g
let tv = -v(csa_x) / v(in)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

* the phase is followed without wrapping from 100 Hz, and the margin is the angle
* between the loop gain and -1 at every unity crossing, the least of them counting
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
let loop_phase = loop_phase - 360 * floor((loop_phase[0] + 180) / 360)
let points = length(loop_mag)
let crossings = 0
let margin = 1e99
let phase_at = 0
let unity = 0
let k = 0
while k < points - 1
  let below = loop_mag[k] - 1
  let above = loop_mag[k + 1] - 1
  if below * above le 0 and below ne above
    let part = below / (below - above)
    let phase = loop_phase[k] + part * (loop_phase[k + 1] - loop_phase[k])
    let wrapped = phase - 360 * floor((phase + 180) / 360)
    let crossings = crossings + 1
    if 180 - abs(wrapped) lt margin
      let margin = 180 - abs(wrapped)
      let phase_at = phase
      let unity = real(frequency[k]) * (real(frequency[k + 1]) / real(frequency[k])) ^ part
    end
  end
  let k = k + 1
end
if crossings eq 0
  echo "pm_csa_deg not measured, the loop gain never crosses unity from 100 Hz to 10 GHz"
else
  let unity_mhz = unity / 1e6
  echo "pm_csa_deg = $&margin"
  echo "csa_crossings = $&crossings"
  echo "csa_phase_deg = $&phase_at"
  echo "unity_mhz = $&unity_mhz"
end
.endc
.end
