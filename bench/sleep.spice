* sleep: gate-source voltage of the input device in power-down, against the pad current

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=0 range=0

.control
* ngspice's operating point with powerdown high fails at some corners and falls back
* to a short pseudo-transient that leaves in far from its rest, so the channel is
* powered down from awake at 1 us and in is read once it has settled through rf
* a measure that fails leaves 1e99, and no figure is printed from it
* carried values: supply, worst gate-source voltage, failed measures
let store = 0 * vector(3)
op
let store[0] = v(vdd)
foreach current -300n 0 300n
  set name = drawn
  if $current = 0
    set name = none
  end
  if $current = 300n
    set name = pushed
  end
  alterparam ileak = $current
  reset
  let high = store[0]
  alter @vpowerdown[pwl] = [ 0 0 0.9995u 0 1.0005u $&high 1 $&high ]
  tran 10n 601u 0 200n
  let vin = 1e99
  let vearly = 1e99
  let vsupply = 1e99
  meas tran vin avg v(in) from=581u to=601u
  meas tran vearly avg v(in) from=531u to=551u
  meas tran vsupply avg v(vdd) from=581u to=601u
  if vin gt 1e98 or vearly gt 1e98 or vsupply gt 1e98
    let store[2] = store[2] + 1
    echo "vgs_{$name}_v not measured"
  else
    * still moving by more than 2 mV in 50 us is not a rest
    if abs(vin - vearly) gt 2m
      let store[2] = store[2] + 1
      echo "vgs_{$name}_v not measured, in not settled by 600 us"
    else
      let vgs = abs(vin - vsupply)
      echo "vgs_{$name}_v = $&vgs"
      if vgs gt store[1]
        let store[1] = vgs
      end
    end
  end
end
if store[2] gt 0
  echo "vgs_input_v not measured"
else
  let vgs_input_v = store[1]
  echo "vgs_input_v = $&vgs_input_v"
end
.endc
.end
