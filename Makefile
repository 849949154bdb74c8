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

.PHONY: all netlists layout picture test check channel signoff clean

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

layout: $(LAYOUTS)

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

clean:
	rm -rf build
