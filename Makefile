# ----------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of hoaquad
# ----------------------------------------------------------------------

XSCHEM   ?= xschem
PYTHON   ?= python3
SIGNOFF  ?= signoff
NETLIST  := build/netlist
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists test signoff check mod clean

all: netlists

# xschem netlists, one per leaf
netlists: $(NETLISTS)

# xschem exits 10 on a pin that disagrees with its symbol; its log is read too.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -l $(NETLIST)/$*.log -o $(NETLIST) $<
	@! grep -q '^Error' $(NETLIST)/$*.log
	@test -s $@

test: netlists
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the open rows are printed after it.
signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open rows (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# Main job: the whole modulator at the typical corner, with its spectrum plot
mod: netlists
	$(SIGNOFF) sim signoff/hoaquad.toml mod --corner tt
	$(PYTHON) -m hoaquad.benches.mod --plot build/signoff/hoaquad.sim.mod/spec/mod/tt build/mod_spectrum.png

clean:
	rm -rf build
