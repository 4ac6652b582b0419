# ----------------------------------------------------------------------
# Makefile  Netlists, tests and sign-off of hoaquad
# ----------------------------------------------------------------------

XSCHEM   ?= xschem
PYTHON   ?= python3
SIGNOFF  ?= signoff
NETLIST  := build/netlist
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists test signoff mod clean

all: netlists

# xschem netlists, one per leaf
netlists: $(NETLISTS)

# Each leaf is netlisted on its own, so that no two xschem runs share a start-up.
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o $(NETLIST) $<
	@test -s $@

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	$(SIGNOFF) run signoff/hoaquad.toml

# Main job: the whole modulator at the typical corner, with its spectrum plot
mod: netlists
	$(SIGNOFF) sim signoff/hoaquad.toml mod --corner tt

clean:
	rm -rf build
