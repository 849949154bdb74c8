* model swing: the channel tracked after ten times full scale in both ranges, for the levels where it clips and for the tail that the overload leaves

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=2000 range=0

.control
save v(out) v(xchannel.xcore.shaped) vstep#branch
let over_fc = vector(2)
let over_fc[0] = 2000
let over_fc[1] = 16000
let scale = vector(2)

foreach r 0 1
  set gain = hg
  if $r = 1
    set gain = lg
  end
  let set_fc = over_fc[$r]
  alterparam range = $r
  alterparam qfc = $&set_fc
  reset
  tran 0.1n 263n 0 0.2n
  meas tran injected integ i(vstep) from=0 to=200n
  let charge_fc = -injected * 1e15
  let scale[$r] = over_fc[$r] / charge_fc
  echo "{$gain}_charge_fc $&charge_fc" >> swing.txt
  linearize v(xchannel.xcore.shaped) v(out)
  wrdata swing_{$gain}.txt v(xchannel.xcore.shaped) v(out)

  * The tail lasts while the csa sits at its rail, so this run is long and coarse.
  * Its step is scaled to the nominal charge by the run above, because the tail
  * does not grow in proportion to the charge. Its steps are too coarse to
  * integrate the injection, so it is taken as the nominal charge.
  let set_fc = over_fc[$r] * scale[$r]
  let tail_fc = over_fc[$r]
  echo "{$gain}_tail_charge_fc $&tail_fc" >> swing.txt
  alterparam qfc = $&set_fc
  reset
  tran 0.1n 20.05u 0 10n
  wrdata tail_{$gain}.txt v(xchannel.xcore.shaped)
end
.endc
.end
