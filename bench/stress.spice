* stress: terminal voltages of every mos, awake through full-scale and overload hits and in power-down with pad leakage

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=200 range=0

.control
* measure/stress.tcl finds every mos and its terminals in the listing and takes the
* worst of each pair of terminals over the written runs
listing e > listing.txt
set filetype=binary
let high = @vsupply[dc]

* hold from near the peak until 1.5 us, so that both switch states see the overload
foreach case 0 1 2 3
  set run = hg_200fc
  alterparam range = 0
  alterparam qfc = 200
  if $case = 1
    set run = hg_2000fc
    alterparam qfc = 2000
  end
  if $case = 2
    set run = lg_1600fc
    alterparam range = 1
    alterparam qfc = 1600
  end
  if $case = 3
    set run = lg_16000fc
    alterparam range = 1
    alterparam qfc = 16000
  end
  reset
  alter @vhold[pwl] = [ 0 0 75.5n 0 76.5n $&high 1.4995u $&high 1.5005u 0 1 0 ]
  tran 0.1n 3u 0 2n
  write {$run}.raw
end

* asleep from the operating point on, which is solved with powerdown high, and the
* pad current in both directions (positive into in)
alterparam qfc = 0
alterparam asleep = 1
alterparam twake = 1
foreach case 0 1 2 3
  set run = powerdown_hg_out_300na
  alterparam range = 0
  alterparam ileak = -300n
  if $case = 1
    set run = powerdown_hg_in_300na
    alterparam ileak = 300n
  end
  if $case = 2
    set run = powerdown_lg_out_300na
    alterparam range = 1
  end
  if $case = 3
    set run = powerdown_lg_in_300na
    alterparam range = 1
    alterparam ileak = 300n
  end
  reset
  alter @vhold[pwl] = [ 0 0 0.4995u 0 0.5005u $&high 1.4995u $&high 1.5005u 0 1 0 ]
  tran 0.5n 2u 0 10n
  write {$run}.raw
end
.endc
.end
