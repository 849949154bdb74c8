* model noise: output noise of the tracked channel in both ranges, from .noise

.include ../spice/ishape.spice
.include fixture.spice

xchannel in out hold range powerdown ibias vdd 0 ishape
.param qfc=0 range=0

.control
noise v(out) vstep dec 20 10k 2g
echo "hg_onoise_v $&onoise_total" >> noise.txt

alterparam range = 1
reset
noise v(out) vstep dec 20 10k 2g
echo "lg_onoise_v $&onoise_total" >> noise.txt
.endc
.end
