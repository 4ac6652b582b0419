# ----------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of hoaquad
# ----------------------------------------------------------------------

XSCHEM   ?= xschem
PYTHON   ?= python3
SIGNOFF  ?= signoff
NETLIST  := build/netlist
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all setup netlists test signoff check mod crossed layout clean

all: netlists

# Python packages of the benches and tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# xschem netlists, one per leaf
netlists: $(NETLISTS)

# xschem exits 10 on a pin that disagrees with its symbol; its log is read too.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -l $(NETLIST)/$*.log -o $(NETLIST) $<
	@! grep -q '^Error' $(NETLIST)/$*.log
	@test -s $@

test: setup netlists
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the open rows are printed after it.
signoff: setup netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open rows (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# Main job: the whole modulator at the typical corner, with its spectrum plot
mod: setup netlists
	$(SIGNOFF) sim signoff/hoaquad.toml mod --corner tt
	$(PYTHON) -m hoaquad.benches.mod --plot build/signoff/hoaquad.sim.mod/spec/mod/tt build/mod_spectrum.png

# Crossed corners of the block benches, outside CI. Every corner of a bench
# goes in one call, because two calls of one bench share one run folder.
CROSSED         := ss_hv_cold,ss_lv_hot,ff_lv_hot,ff_hv_cold,ss_cold_rclo,ff_hot_rchi,sf_tt,fs_tt
CROSSED_BENCHES ?= switch cmp clkgen dacdrv startup ota_loop ota_step

crossed: setup netlists
	@mkdir -p build/crossed; status=0; \
	for bench in $(CROSSED_BENCHES); do \
	    $(SIGNOFF) sim signoff/crossed/crossed.toml $$bench --corner $(CROSSED) -j 3 \
	        --out build/crossed/$$bench > build/crossed/$$bench.log 2>&1 || status=1; \
	    cat build/crossed/$$bench.log; \
	done; exit $$status

# Drawn first stage, written to build/layout. Its DRC, LVS and extraction
# belong to the sign-off, which has no configuration for it yet.
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: netlists
	@mkdir -p build/layout
	@for script in swtg trims rail1 sc1 ota1 stage1; do \
	    $(MAGIC) layout/$$script.tcl > build/layout/$$script.build.log 2>&1 || exit 1; \
	done

clean:
	rm -rf build
