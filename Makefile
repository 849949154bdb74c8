ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = build/layout/csa.gds
CELLS = bias csa csa_bias opamp buffer shaper_rc track_hold
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIG = signoff/ishape.toml

RECORD = tclsh verify/record.tcl
NETLIST_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice bench layout model || echo ' with uncommitted changes to the circuits or benches')

CROSSINGS = ss_bcs_cold_3v0 ss_bcs_cold_3v6 ff_bcs_hot_3v0 ff_bcs_hot_3v6 tt_hot_3v0 tt_wcs tt_bcs sf_cold_3v0 fs_cold_3v0
CROSSING_BENCHES = channel pulse stability noise
CROSSING_RUNS = $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/$(corner).%.log))

MISMATCH_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all netlists layout picture test check channel signoff crossings mismatch mismatch-draws leakage leakage-amplitude leakage-noise leakage-baseline model-records enc-cdet noise-shares clamp plots area characterisation clean

all: netlists

netlists: $(NETLISTS)

# each run gets its own undo store, because several xschem runs may start at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# magic exits with 0 when the script stops on an error, so the old GDS goes first
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Magic's netlist, with wire resistance, has one instance a finger. Fingers in parallel
# are merged into one instance with m, which the channel benches simulate several times
# faster, and the wires of each terminal are reduced to one resistor.
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.toml
	signoff extract layout/extract.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/merged/%.spice: build/extracted/%.spice layout/merge.tcl
	@mkdir -p $(@D)
	tclsh layout/merge.tcl $< $@

layout: $(LAYOUTS) $(LAYOUTS:build/layout/%.gds=build/merged/%.spice)

picture: doc/csa_layout.png

doc/csa_layout.png: build/layout/csa.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

test:
	tclsh tests/all.tcl

check: test signoff

channel: netlists layout
	signoff sim $(CONFIG) channel --corner tt

signoff: netlists layout
	signoff run $(CONFIG)
	signoff run signoff/csa.toml

# outside CI, two runs at a time. Every run goes ahead when another fails, and the
# target fails once all have ended.
crossings: netlists layout
	rm -rf build/crossings
	@mkdir -p build/crossings
	@status=0; \
	$(MAKE) --no-print-directory -k -j 2 -O $(CROSSING_RUNS) || status=1; \
	{ echo "Made by \`\`make crossings\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  $(RECORD) crossings $(CROSSING_RUNS); } > build/crossings/record.rst || status=1; \
	cat build/crossings/record.rst; exit $$status

build/crossings/%.log:
	@signoff sim verify/crossings.toml $(patsubst .%,%,$(suffix $*)) --corner $(basename $*) -j 1 \
		--out build/crossings/$* > $@ 2>&1; status=$$?; cat $@; exit $$status

# outside CI, sample N with seed N
mismatch: netlists layout
	rm -rf build/mismatch
	@mkdir -p build/mismatch
	@status=0; \
	signoff sim $(CONFIG) baseline --samples 30 --corner $(MISMATCH_CORNERS) -j 2 --out build/mismatch/baseline || status=1; \
	signoff sim $(CONFIG) channel --samples 10 --corner tt,ss_hot,ff_cold -j 2 --out build/mismatch/channel || status=1; \
	signoff sim $(CONFIG) pulse --samples 10 --corner tt,ss_hot -j 2 --out build/mismatch/pulse || status=1; \
	{ echo "Made by \`\`make mismatch\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  $(RECORD) mismatch build/mismatch/baseline/spec/baseline $(MISMATCH_CORNERS) baseline_mv \
		build/mismatch/channel/spec/channel tt,ss_hot,ff_cold held_mv \
		build/mismatch/pulse/spec/pulse tt,ss_hot peaking_hg_ns,peaking_lg_ns; } > build/mismatch/record.rst || status=1; \
	cat build/mismatch/record.rst; echo $$status > build/mismatch/status
	$(MAKE) --no-print-directory mismatch-draws
	@exit $$(cat build/mismatch/status)

# outside CI: three draws of 30 baseline samples, seeds N, 20000 + N and 30000 + N
DRAW_CORNERS = tt,ss_cold,ff_cold
mismatch-draws: netlists layout
	rm -rf build/mismatch_draws
	@mkdir -p build/mismatch_draws
	@status=0; \
	for seed in 1 2 3; do \
		option=$$(test $$seed = 1 || echo "--seed $$seed"); \
		echo "signoff sim $(CONFIG) baseline --samples 30 $$option --corner $(DRAW_CORNERS) -j 2"; \
		signoff sim $(CONFIG) baseline --samples 30 $$option --corner $(DRAW_CORNERS) -j 2 \
			--out build/mismatch_draws/seed$$seed > build/mismatch_draws/seed$$seed.log 2>&1 || status=1; \
		grep -E '^(baseline|row) ' build/mismatch_draws/seed$$seed.log; \
	done; \
	{ echo "Made by \`\`make mismatch-draws\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  $(RECORD) draws baseline_mv $(DRAW_CORNERS) "seeds 1 to 30" build/mismatch_draws/seed1/spec/baseline \
		"seeds 20001 to 20030" build/mismatch_draws/seed2/spec/baseline \
		"seeds 30001 to 30030" build/mismatch_draws/seed3/spec/baseline; } \
		> build/mismatch_draws/record.rst || status=1; \
	cat build/mismatch_draws/record.rst; exit $$status

# outside CI: pad leakage in both directions, positive into in, at tt and at the
# corners where each direction costs most (ff_hot for current drawn out, ss_cold for
# current pushed in)
LEAKAGE = -300n,-200n,-100n,-30n,0,30n,100n,200n,300n
LEAKAGE_CORNERS = tt,ff_hot,ss_cold
LEAKAGE_TEMPERATURES = -20,0,27,55,85
# ss_cold is ss_hot's condition at another temperature, so it is left out of the sweep
DRIFT_CORNERS = tt,ss_hot,ff_cold,ff_hot
leakage:
	@status=0; \
	for part in amplitude noise baseline; do \
		$(MAKE) --no-print-directory leakage-$$part || status=1; \
	done; exit $$status

leakage-amplitude: netlists layout
	rm -rf build/leakage
	@mkdir -p build/leakage
	@status=0; \
	for bench in channel linearity; do \
		signoff sim $(CONFIG) $$bench --corner $(LEAKAGE_CORNERS) --at ileak=$(LEAKAGE) -j 2 \
			--out build/leakage/$$bench > build/leakage/$$bench.log 2>&1 || status=1; \
		grep -E "^$$bench " build/leakage/$$bench.log; \
	done; exit $$status

# ENC with the pad's shot noise and the gain that the leakage costs. signoff sim exits
# 1 because the enc rows miss at the largest currents, so only the record judges
# the run.
leakage-noise: netlists layout
	rm -rf build/leakage_noise
	@mkdir -p build/leakage_noise
	@status=0; \
	signoff sim $(CONFIG) noise --corner $(LEAKAGE_CORNERS) --at ileak=$(LEAKAGE) -j 2 \
		--out build/leakage_noise/noise > build/leakage_noise/noise.log 2>&1; \
	grep -E '^noise ' build/leakage_noise/noise.log | sed 's/, inoise_total=.*//'; \
	{ echo "Made by \`\`make leakage-noise\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  $(RECORD) sweep enc_e ileak nA build/leakage_noise/noise/spec/noise $(LEAKAGE_CORNERS); } \
		> build/leakage_noise/record.rst || status=1; \
	cat build/leakage_noise/record.rst; exit $$status

# tracked baseline in both ranges against the pad leakage and against temperature
leakage-baseline: netlists layout
	rm -rf build/leakage_baseline
	@mkdir -p build/leakage_baseline
	@status=0; \
	signoff sim $(CHARACTERISATION) range_baseline --corner $(LEAKAGE_CORNERS) --at ileak=$(LEAKAGE) -j 2 \
		--out build/leakage_baseline/leakage > build/leakage_baseline/leakage.log 2>&1 || status=1; \
	signoff sim $(CHARACTERISATION) range_baseline --corner $(DRIFT_CORNERS) --at temp=$(LEAKAGE_TEMPERATURES) -j 2 \
		--out build/leakage_baseline/temperature > build/leakage_baseline/temperature.log 2>&1 || status=1; \
	grep -hE '^range_baseline ' build/leakage_baseline/leakage.log build/leakage_baseline/temperature.log; \
	{ echo "Made by \`\`make leakage-baseline\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  for figure in baseline_hg_mv baseline_lg_mv; do \
		echo "\`\`$$figure\`\` against the leakage:"; echo; \
		$(RECORD) sweep $$figure ileak nA build/leakage_baseline/leakage/spec/range_baseline $(LEAKAGE_CORNERS) slope || status=1; echo; \
		echo "\`\`$$figure\`\` against temperature:"; echo; \
		$(RECORD) sweep $$figure temp C build/leakage_baseline/temperature/spec/range_baseline $(DRIFT_CORNERS) slope || status=1; echo; \
	  done; } > build/leakage_baseline/record.rst; \
	cat build/leakage_baseline/record.rst; exit $$status

# outside CI: the model, fitted by the model bench at tt, held at its peak for 100
# charges a range with noise and for 200 hits at each of seven charges a range
MODEL_FIT = build/model/fit/spec/model/tt
model-records: netlists layout
	rm -rf build/model
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner tt --out build/model/fit
	@test -s $(MODEL_FIT)/ishape.params || { echo "the model bench wrote no parameters"; exit 1; }
	iverilog -g2012 -Wall -o build/model/records.vvp model/ishape.sv model/records_tb.sv
	vvp -n build/model/records.vvp +ishape_params=$(MODEL_FIT)/ishape.params +records=build/model
	@{ echo "Made by \`\`make model-records\`\` with the model fitted at tt on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  tclsh model/records.tcl build/model/held.txt build/model/resolution.txt; } > build/model/record.rst
	@cat build/model/record.rst

# outside CI: ENC against detector capacitance, high gain at the five corners and at
# ff, 3.6 V, 85 C with bcs passives (the condition of enc_fast_hot), and low gain at
# tt. signoff sim exits 1 here because the enc rows, whose limit holds at
# 33 pF, miss at 42 and 52 pF, so a run counts as failed only when the record finds
# a figure missing.
ENC_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
ENC_CDET = 0,5p,10p,15p,22p,33p,42p,52p
ENC_RECORD = enc build/enc_cdet/spec/values.csv enc_fast_hot build/enc_cdet_hot/spec/values.csv \
	enc_low_gain build/enc_cdet_low/spec/values.csv
enc-cdet: netlists layout
	rm -rf build/enc_cdet build/enc_cdet_low
	@status=0; \
	signoff sim $(CONFIG) noise --corner $(ENC_CORNERS) --at cdet=$(ENC_CDET) -j 2 \
		--out build/enc_cdet > build/enc_cdet.log 2>&1; \
	grep -E '^noise ' build/enc_cdet.log | sed 's/, inoise_total=.*//'; \
	signoff sim $(CONFIG) noise --corner ff_cold --at temp=85 --at cdet=$(ENC_CDET) -j 2 \
		--out build/enc_cdet_hot > build/enc_cdet_hot.log 2>&1; \
	grep -E '^noise ' build/enc_cdet_hot.log | sed 's/, inoise_total=.*//'; \
	signoff sim verify/enc_low_gain.toml noise --corner tt_low_gain --at cdet=$(ENC_CDET) -j 2 \
		--out build/enc_cdet_low > build/enc_cdet_low.log 2>&1 || status=1; \
	grep -E '^noise ' build/enc_cdet_low.log | sed 's/, inoise_total=.*//'; \
	{ echo "Made by \`\`make enc-cdet\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  $(RECORD) enc $(ENC_RECORD); } > build/enc_cdet/record.rst || status=1; \
	$(RECORD) enc-data $(ENC_RECORD) > build/enc_cdet/enc.dat || status=1; \
	cat build/enc_cdet/record.rst; exit $$status

# outside CI: each device's share of the output noise at tt and ss_hot, on the
# extracted csa and on its schematic
SHARES_CORNERS = tt,ss_hot
noise-shares: netlists layout
	rm -rf build/noise_shares
	@mkdir -p build/noise_shares
	@status=0; \
	for netlist in extracted schematic; do \
		option=$$(test $$netlist = extracted || echo --schematic); \
		signoff sim $(CONFIG) noise --corner $(SHARES_CORNERS) $$option -j 2 \
			--out build/noise_shares/$$netlist > build/noise_shares/$$netlist.log 2>&1 || status=1; \
		grep -E '^(noise|row) ' build/noise_shares/$$netlist.log | sed 's/, inoise_total=.*//'; \
	done; \
	{ echo "Made by \`\`make noise-shares\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  $(RECORD) shares 8 "tt, extracted" build/noise_shares/extracted/spec/noise/tt \
		"tt, schematic" build/noise_shares/schematic/spec/noise/tt \
		"ss_hot, extracted" build/noise_shares/extracted/spec/noise/ss_hot \
		"ss_hot, schematic" build/noise_shares/schematic/spec/noise/ss_hot; } \
		> build/noise_shares/record.rst || status=1; \
	cat build/noise_shares/record.rst; exit $$status

# outside CI: the devices that join an amplifier's inverting input to its output, the
# output clamp, in the netlists of the op-amp and the buffer
clamp: netlists
	@echo "Made by \`\`make clamp\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo
	@printf '.. list-table::\n   :header-rows: 1\n\n   * - cell\n     - clamp\n     - model\n     - drain, gate, source\n     - size\n'
	@for cell in opamp buffer; do \
		awk -v cell=$$cell '/^X/ && (($$2 == "inn" && $$4 == "out") || ($$2 == "out" && $$4 == "inn")) \
			{ printf "   * - %s\n     - %s\n     - %s\n     - %s, %s, %s\n     - %s %s\n", cell, $$1, $$6, $$2, $$3, $$4, $$7, $$8; found = 1 } \
			END { if (!found) printf "   * - %s\n     - none\n     -\n     -\n     -\n", cell }' build/xschem/$$cell.spice; \
	done

# datasheet plots, each labelled with its run and the netlists' commit
PULSES_RUN = signoff sim verify/plots.toml pulses --corner tt -j 1 --out build/plots/pulses
LINEARITY_RUN = signoff sim $(CONFIG) linearity --corner tt -j 2 --out build/plots/linearity
plots: netlists layout picture
	rm -rf build/plots
	@mkdir -p build/plots
	$(PULSES_RUN) > build/plots/pulses.log 2>&1 || { cat build/plots/pulses.log; exit 1; }
	gnuplot -e "folder='build/plots/pulses/spec/pulses/tt'; png='doc/pulses.png'; \
		run=\"make plots: $(PULSES_RUN), netlists of commit $(NETLIST_COMMIT)\"" plot/pulses.gp
	$(LINEARITY_RUN) > build/plots/linearity.log 2>&1 || { cat build/plots/linearity.log; exit 1; }
	tclsh verify/residuals.tcl build/plots/linearity/spec/linearity/tt/held.txt > build/plots/residuals.txt
	gnuplot -e "data='build/plots/residuals.txt'; png='doc/linearity.png'; \
		run=\"make plots: $(LINEARITY_RUN), netlists of commit $(NETLIST_COMMIT)\"" plot/linearity.gp
	$(MAKE) --no-print-directory enc-cdet > build/plots/enc_cdet.log 2>&1 || { cat build/plots/enc_cdet.log; exit 1; }
	gnuplot -e "data='build/enc_cdet/enc.dat'; png='doc/enc_cdet.png'; \
		run=\"make enc-cdet (signoff sim noise on $(CONFIG) and verify/enc_low_gain.toml), netlists of commit $(NETLIST_COMMIT)\"" \
		plot/enc_cdet.gp
	@ls -l doc/*.png

# outside CI: area of the channel, the drawn csa as its own sign-off configuration
# measures it and the schematic cells estimated from their device areas
AREA_LEVELS = spice/shaper.spice spice/ishape_core.spice spice/ishape.spice
area: netlists layout
	@mkdir -p build/area
	@signoff run signoff/csa.toml --only lvs,pex,goals > build/area/csa.log 2>&1 || { cat build/area/csa.log; exit 1; }
	@drawn=$$(sed -n 's/^figures:.*csa\.area_um2=\([0-9.]*\).*/\1/p' build/area/csa.log); \
	test -n "$$drawn" || { echo "no csa.area_um2 in build/area/csa.log"; exit 1; }; \
	echo "Made by make area on the netlists of commit $(NETLIST_COMMIT), the csa's area from"; \
	echo "signoff run signoff/csa.toml --only lvs,pex,goals."; echo; \
	tclsh verify/area.tcl ishape csa $$drawn $(NETLISTS) $(AREA_LEVELS)

# outside CI: the datasheet's runs beside the locked rows. Each command is printed
# before it runs, every run goes ahead when another fails, and the target fails once
# all have ended.
CHARACTERISATION = verify/characterisation.toml
FIVE_CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
WAKE_FIGURES = wake_baseline_us,wake_range_us,wake_rise_mv,wake_fall_mv,wake_pulse_us
OVERLOAD_FIGURES = lobe_hg_mv,lobe_lg_mv,held_rise_hg_mv,held_rise_lg_mv,recovery_hg_us,recovery_lg_us,recovery_1mv_hg_us,recovery_1mv_lg_us,dip_lg_mv,a1_low_hg_v,a1_low_lg_v
STROBE_FIGURES = $(foreach gain,hg lg,$(foreach side,early late,$(foreach step,10 8 6 4 2,strobe_$(gain)_$(side)_$(step)ns_pct)))
characterisation: netlists layout
	rm -rf build/characterisation
	@mkdir -p build/characterisation
	@status=0; \
	run() { out=build/characterisation/$$1; shift; \
		echo "signoff sim $(CHARACTERISATION) $$* -j 2 --out $$out"; \
		signoff sim $(CHARACTERISATION) "$$@" -j 2 --out $$out > $$out.log 2>&1 || status=1; \
		cat $$out.log; }; \
	run overload overload --corner $(FIVE_CORNERS); \
	run overload_85 overload --corner ff_cold --at temp=85; \
	run overload_probe overload_probe --corner $(FIVE_CORNERS); \
	run pileup pileup --corner $(FIVE_CORNERS); \
	run strobe strobe --corner tt,ss_hot,ff_cold; \
	run droop droop --corner ss_hot,ff_hot; \
	run droop_85 droop --corner ff_cold --at temp=85; \
	run supply range_baseline --corner tt --at vdd=3.0,3.3,3.6; \
	run baseline range_baseline --corner $(FIVE_CORNERS); \
	run wake wake --corner $(FIVE_CORNERS) --at ileak=-100n,0,100n; \
	table() { echo "$$1"; echo; shift; $(RECORD) figures "$$@" || status=1; echo; }; \
	{ echo "Made by \`\`make characterisation\`\` on the netlists of commit $(NETLIST_COMMIT)."; echo; \
	  table "Overload, \`\`overload\`\`:" $(OVERLOAD_FIGURES) \
		build/characterisation/overload/spec/overload $(FIVE_CORNERS) \
		build/characterisation/overload_85/spec/overload ff_cold_temp_85.0; \
	  table "Probe after an overload, \`\`overload_probe\`\`:" probe_1us_hg_pct,probe_2us_hg_pct,probe_1us_lg_pct,probe_2us_lg_pct \
		build/characterisation/overload_probe/spec/overload_probe $(FIVE_CORNERS); \
	  table "Pile-up, \`\`pileup\`\`:" pileup_200ns_hg_pct,pileup_500ns_hg_pct,pileup_200ns_lg_pct,pileup_500ns_lg_pct \
		build/characterisation/pileup/spec/pileup $(FIVE_CORNERS); \
	  table "Strobe, \`\`strobe\`\`:" $$(echo $(STROBE_FIGURES) | tr " " ,) \
		build/characterisation/strobe/spec/strobe tt,ss_hot,ff_cold; \
	  table "Droop, \`\`droop\`\`:" droop_200fc_mv,droop_0fc_mv \
		build/characterisation/droop/spec/droop ss_hot,ff_hot build/characterisation/droop_85/spec/droop ff_cold_temp_85.0; \
	  table "Baseline against the supply, \`\`range_baseline\`\` at tt:" baseline_hg_mv,baseline_lg_mv \
		build/characterisation/supply/spec/range_baseline tt_vdd_3.0,tt_vdd_3.3,tt_vdd_3.6; \
	  table "Baseline of each range, \`\`range_baseline\`\`:" baseline_hg_mv,baseline_lg_mv \
		build/characterisation/baseline/spec/range_baseline $(FIVE_CORNERS); \
	  for current in -100n 0.0 100n; do \
		table "Wake-up after 200 us of power-down, \`\`wake\`\` with ileak = $$current:" $(WAKE_FIGURES) \
			build/characterisation/wake/spec/wake $$(echo $(FIVE_CORNERS) | sed "s/\([a-z_]*\)/\1_ileak_$$current/g"); \
	  done; \
	} > build/characterisation/record.rst; \
	cat build/characterisation/record.rst; exit $$status

clean:
	rm -rf build
