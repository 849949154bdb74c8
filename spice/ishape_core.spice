* ishape_core: every block of the channel, with both ends of each loop as ports

.include shaper.spice

* loop ends: csa in and fb, a1 inn1 and sum1, a2 inn2 and sum2, buffer inn3 and out
* held is brought out only so that benches can time the peak on the hold capacitor
.subckt ishape_core in fb inn1 sum1 inn2 sum2 inn3 out held hold range powerdown ibias vdd vss
xbias ibias powerdown iref_csa iref_a1 iref_a2 iref_a3 vref enable vdd vss bias
xcsa_bias iref_csa nsink pload ncas vdd vss csa_bias
xcsa in fb csa_out nsink pload ncas enable vdd vss csa
xshaper csa_out shaped range vref iref_a1 iref_a2 inn1 sum1 inn2 sum2 vdd vss shaper
xhold shaped hold enable held vdd vss track_hold
xbuffer held inn3 out iref_a3 vdd vss buffer

* wires between blocks
* the join of in and fb: 1.6 um of metal2 across the 0.6 um between the two pins,
* 2.5 um from the output's metal5 on cf
xjoin in vss cparasitic c=0.19f
xjoin_out in csa_out cparasitic c=0.01f
xwire1 csa_out vss cparasitic c=40f
xwire2 shaped vss cparasitic c=40f
xwire3 out vss cparasitic c=60f
xwire4 vref vss cparasitic c=100f
.ends ishape_core
