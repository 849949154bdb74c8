* ishape: one charge readout channel

.include ishape_core.spice

* every loop closes here, with both of its ends on one node
.subckt ishape in out hold range powerdown ibias vdd vss
xcore in in sum1 sum1 sum2 sum2 out out held hold range powerdown ibias vdd vss ishape_core
.ends ishape
