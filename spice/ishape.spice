* ishape: one charge readout channel

.include shaper.spice

.subckt ishape in out hold range powerdown ibias vdd vss
xbias ibias powerdown iref_csa iref_a1 iref_a2 iref_a3 vref vdd vss bias

* csa loop closes here, fb to in
xcsa_bias iref_csa nsink pload ncas vdd vss csa_bias
xcsa in in csa_out nsink pload ncas vdd vss csa
xshaper csa_out shaped range vref iref_a1 iref_a2 vdd vss shaper
xhold shaped hold held vdd vss track_hold

* buffer loop closes here, out to inn
xbuffer held out out iref_a3 vdd vss buffer

* wires between blocks
xwire1 csa_out vss cparasitic c=40f
xwire2 shaped vss cparasitic c=40f
xwire3 out vss cparasitic c=60f
xwire4 vref vss cparasitic c=100f
.ends ishape
