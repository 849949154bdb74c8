* shaper: switched-gain cr-rc2, two active-rc integrators around shaper_rc

* each integrator loop has two ends, the op-amp's inverting input (inn1, inn2) and the
* network's summing node (sum1, sum2), so the level that uses it can open the loop
.subckt shaper in out range vref iref1 iref2 inn1 sum1 inn2 sum2 vdd vss
xrc in sum1 out1 sum2 out range vdd vss shaper_rc
xa1 vref inn1 out1 iref1 vdd vss opamp
xa2 vref inn2 out iref2 vdd vss opamp
.ends shaper
