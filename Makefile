CELLS := lna_match lna_cancel bias_ref replica_cm
CONFIG := signoff/rigtune.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

CORNER ?= tt
SEEDS ?= 20

# a process name picks the corner with its passives; VDD and T move supply and temperature
corner_name = $(or $(filter tt ss_cold ss_hot ff_cold ff_hot,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_hot),$(if $(filter ff,$(CORNER)),ff_hot),$(error unknown CORNER $(CORNER)))
at = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
sim = signoff sim $(CONFIG) $(1) --corner $(corner_name) --samples 0 $(at)

.PHONY: all sch gds crossings sparam noise iip3 cancel power startup loop null mc test signoff layout model sweep datasheet clean

all: sch gds

sch: $(CELLS:%=build/sch/%.spice)

build/sch/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $<
	@test -s $@ && grep -q '^\.subckt $*' $@

gds: build/gds/lna_match.gds

build/gds/lna_match.gds: layout/core.py
	$(KLAYOUT)

sparam noise iip3 cancel power startup loop null: sch gds
	$(call sim,$@)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: sch gds
	signoff sim benches/crossings.toml sparam null startup loop --corner ss_bcs_cold,ff_wcs_hot,ff_bcs_hot_low,ss_wcs_cold_high --samples 0

mc: sch gds
	signoff sim $(CONFIG) iip3 --corner tt --samples $(SEEDS)

test:
	python3 -m pytest -q tests

signoff: sch gds
	signoff run signoff/lna_match.toml
	signoff run signoff/lna_cancel.toml
	signoff run $(CONFIG)

# draws the pictures in doc/ as well
layout: sch
	$(KLAYOUT) -rd png=doc
	signoff run signoff/lna_match.toml
	signoff run signoff/lna_cancel.toml
	signoff run $(CONFIG)

model sweep datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
