* range_baseline: tracked output level with no charge, in both ranges

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=0 range=0

.control
foreach r 0 1
  set gain = hg
  if $r = 1
    set gain = lg
  end
  alterparam range = $r
  reset
  tran 0.5n 1003n 0 1n
  let level = 1e99
  meas tran level avg v(out) from=800n to=1u
  if level gt 1e98
    echo "baseline_{$gain}_mv not measured"
  else
    let baseline_mv = level * 1000
    echo "baseline_{$gain}_mv = $&baseline_mv"
  end
end
.endc
.end
