# ----------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of hoaquad
# ----------------------------------------------------------------------

XSCHEM   ?= xschem
PYTHON   ?= python3
SIGNOFF  ?= signoff
NETLIST  := build/netlist
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all setup netlists test signoff check mod crossed fs_tolerance layout pex layout_png clean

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

# Every configuration in signoff/, whole and side by side, because the drawn
# stage's checks would otherwise wait for the modulator runs, and the
# amplifier margins at the worst crossed corner (signoff/crossed/margins.toml),
# whose rows are the project's own. Each log is printed when all are done,
# then the open rows.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml)) signoff/crossed/margins.toml

signoff: setup netlists layout pex
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config, log in build/$$name.signoff.log"; \
	    rm -f build/$$name.signoff.status; \
	    ( $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; \
	      echo $$? > build/$$name.signoff.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/$$name.signoff.log; \
	    test "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "Open rows (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# Main job: the whole modulator at the typical corner, with its spectrum plot.
# It simulates the drawn stage, so the layout and its extraction come first.
# signoff sim also judges the bench's rows and exits non-zero while one has
# no figure (model_agree until the model is built), so the plot is drawn
# from the run's record first and the exit status is kept.
mod: setup netlists layout pex
	@$(SIGNOFF) sim signoff/hoaquad.toml mod --corner tt; status=$$?; \
	$(PYTHON) -m hoaquad.benches.mod --plot build/signoff/hoaquad.sim.mod/spec/mod/tt build/mod_spectrum.png \
	    && echo "spectrum plot in build/mod_spectrum.png" && exit $$status

# Crossed corners of the block benches, outside CI. Every corner of a bench
# goes in one call, because two calls of one bench share one run folder.
# The amplifier and first-stage benches simulate the drawn stage, and also
# run at every crossing of supply and temperature with the locked corners'
# passives.
CROSSED         ?= ss_hv_cold,ss_lv_hot,ff_lv_hot,ff_hv_cold,ss_cold_rclo,ff_hot_rchi,sf_tt,fs_tt
SUPPLY_CROSSED  := ff_hv_cold_lo,ff_lv_cold_lo,ff_lv_hot_lo,ss_hv_cold_hi,ss_hv_hot_hi,ss_lv_hot_hi,tt_hv_cold,tt_hv_hot,tt_lv_cold,tt_lv_hot
CROSSED_BENCHES ?= switch cmp clkgen dacdrv startup ota_loop ota_step fs

crossed: setup netlists layout pex
	@mkdir -p build/crossed; status=0; \
	for bench in $(CROSSED_BENCHES); do \
	    corners=$(CROSSED); \
	    case $$bench in ota_loop|ota_step|fs) corners=$$corners,$(SUPPLY_CROSSED);; esac; \
	    $(SIGNOFF) sim signoff/crossed/crossed.toml $$bench --corner $$corners -j 3 \
	        --out build/crossed/$$bench > build/crossed/$$bench.log 2>&1 || status=1; \
	    cat build/crossed/$$bench.log; \
	done; exit $$status

# Bench fs at half its time-step tolerance, outside CI, to check the worst
# sample of a corner against the sign-off. Sample k is the last of
# FS_SAMPLES=k (at least 2), because samples are seeded by their number;
# FS_SAMPLES=0 runs the circuit without mismatch.
FS_CORNERS ?= tt
FS_SAMPLES ?= 0

fs_tolerance: setup netlists layout pex
	$(SIGNOFF) sim signoff/tolerance/tolerance.toml fs --corner $(FS_CORNERS) --samples $(FS_SAMPLES) -j 2 \
	    --out build/tolerance

# Drawn first stage and bias cell, written to build/layout. Their DRC, LVS
# and extraction belong to the sign-off (signoff/stage1.toml). Magic exits 0
# when a script stops on a Tcl error, so each log is searched for one.
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: netlists
	@mkdir -p build/layout
	@for script in swtg trims rail1 cap1 sc1 ota1 stage1 bias; do \
	    $(MAGIC) layout/$$script.tcl > build/layout/$$script.build.log 2>&1 || exit 1; \
	    ! grep -H '^Error parsing' build/layout/$$script.build.log || exit 1; \
	done

# Netlists of the drawn cells that the modulator benches simulate: the
# sign-off's own flat extraction, with the fingers of each transistor merged
# into one device (hoaquad/pex.py), named as in the schematic of a leaf cell.
# The sign-off matches them to the schematics before it simulates them.
PEX_CELLS := stage1 ota1

pex: layout
	@mkdir -p build/pex
	$(SIGNOFF) extract signoff/stage1.toml $(PEX_CELLS)
	@for cell in $(PEX_CELLS); do \
	    schematic=$(NETLIST)/$$cell.spice; test -f $$schematic || schematic=; \
	    $(PYTHON) -m hoaquad.pex build/extracted/$$cell.spice build/pex/$$cell.spice $$schematic || exit 1; \
	done

# Picture of the drawn stage for the documents, committed. It needs
# KLayout's Python, which is $(PYTHON_EXE) on these machines.
PYTHON_EXE ?= python3

layout_png: layout
	$(PYTHON_EXE) doc/layout_png.py build/layout/stage1.gds doc/stage1_layout.png

clean:
	rm -rf build
