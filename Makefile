ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = bias csa csa_bias opamp buffer shaper_rc track_hold
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIG = signoff/ishape.toml

.PHONY: all netlists test check channel signoff clean

all: netlists

netlists: $(NETLISTS)

# each run gets its own undo store, because several xschem runs may start at once
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

test:
	tclsh tests/all.tcl

check: test signoff

channel: netlists
	signoff sim $(CONFIG) channel --corner tt

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
