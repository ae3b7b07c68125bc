CELLS := lna_match lna_cancel lna_through bias_ref replica_cm
CONFIG := signoff/rigtune.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# the kit's PCell library writes a temporary file at start-up, so each tree keeps its own to avoid
# collisions between KLayout runs that share /tmp
KLAYOUT := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

CORNER ?= tt
SEEDS ?= 20

# a process name picks the corner with its passives; VDD and T move supply and temperature
corner_name = $(or $(filter tt ss_cold ss_hot ff_cold ff_hot,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_hot),$(if $(filter ff,$(CORNER)),ff_hot),$(error unknown CORNER $(CORNER)))
at = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
sim = signoff sim $(CONFIG) $(1) --corner $(corner_name) --samples 0 $(at)

.PHONY: all sch gds merged crossings sparam noise iip3 cancel power startup loop null ready cm_kick step step_iip3 mode through through_iip3 through_mode mc test signoff layout model compression sweep datasheet clean

all: sch gds merged

sch: $(CELLS:%=build/sch/%.spice)

build/sch/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/sch $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $<
	@test -s $@ && grep -q '^\.subckt $*' $@

gds: build/gds/lna_match.gds build/gds/lna_through.gds build/gds/bias_ref.gds build/gds/replica_cm.gds

build/gds/lna_match.gds: layout/core.py layout/pairs.py layout/draw.py
	$(KLAYOUT) layout/core.py

build/gds/lna_through.gds: layout/through.py layout/pairs.py layout/draw.py
	$(KLAYOUT) layout/through.py

build/gds/bias_ref.gds: layout/bias_ref.py layout/rows.py layout/draw.py
	$(KLAYOUT) layout/bias_ref.py

build/gds/replica_cm.gds: layout/replica_cm.py layout/rows.py layout/draw.py
	$(KLAYOUT) layout/replica_cm.py

# bias_ref is simulated from its extraction with parallel fingers merged, which leaves the
# operating point and the lna's figures as they are and halves the time of every transient
MERGED := bias_ref
merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds build/sch/%.spice rigtune/fingers.py
	signoff extract signoff/$*.toml $*
	python3 -m rigtune.fingers build/extracted/$*.spice -o $@

sparam noise iip3 cancel power startup loop null ready cm_kick step step_iip3 mode through through_iip3 through_mode: sch gds merged
	$(call sim,$@)

# each block's shortest bench at the crossings of the ranges, outside CI; signoff sim exits 1 where a
# crossing misses a row, which is a figure to read here rather than a failure of the target
crossings: sch gds merged
	-signoff sim benches/crossings.toml sparam null startup loop iip3 --corner ss_bcs_cold,ff_wcs_hot,ff_bcs_hot_low,ss_wcs_cold_high --samples 0

mc: sch gds merged
	signoff sim $(CONFIG) iip3 --corner tt --samples $(SEEDS)

test:
	python3 -m pytest -q tests

signoff: sch gds merged
	signoff run signoff/lna_match.toml
	signoff run signoff/lna_cancel.toml
	signoff run signoff/lna_through.toml
	signoff run signoff/bias_ref.toml
	signoff run signoff/replica_cm.toml
	signoff run $(CONFIG)

# draws the pictures in doc/ as well
layout: sch
	$(KLAYOUT) layout/core.py -rd png=doc
	$(KLAYOUT) layout/through.py -rd png=doc
	$(KLAYOUT) layout/bias_ref.py -rd png=doc
	$(KLAYOUT) layout/replica_cm.py -rd png=doc
	$(MAKE) merged
	signoff run signoff/lna_match.toml
	signoff run signoff/lna_cancel.toml
	signoff run signoff/lna_through.toml
	signoff run signoff/bias_ref.toml
	signoff run signoff/replica_cm.toml
	signoff run $(CONFIG)

# fits the model at CORNER and leaves in build/model the compiled model, its parameters as a .model
# card and the header of the corner that it was fitted at; LG=1 fits it with lg high into build/model_lg,
# and FIT=-37,-31 moves the a3 fit and its slope check from -31 and -25 dBm a tone
model_dir = model$(if $(filter 1,$(LG)),_lg)

model: sch gds merged
	rm -rf build/signoff/$(model_dir) build/$(model_dir)
	RIGTUNE_LG=$(if $(filter 1,$(LG)),high,low) $(if $(FIT),RIGTUNE_FIT_DBM=$(FIT)) $(call sim,model) --out build/signoff/$(model_dir)
	mkdir -p build/$(model_dir)
	cp build/signoff/$(model_dir)/spec/model/*/rigtune_lna.osdi build/signoff/$(model_dir)/spec/model/*/rigtune_lna.params \
		build/signoff/$(model_dir)/spec/model/*/header.spice build/$(model_dir)/

# IIP3 from 50 to 860 MHz on the transistors and on the model fitted at tt; writes doc/iip3_sweep.*
sweep: sch gds merged
	$(MAKE) model CORNER=tt
	python3 -m rigtune.sweep --model build/model --csv doc/iip3_sweep.csv --png doc/iip3_sweep.png

# input 1 dB compression at 100 MHz with lg low and high, outside CI, for the datasheet
compression: sch gds merged
	rm -rf build/signoff/compression
	$(call sim,compression) --at lgv=0,1 --out build/signoff/compression

# doc/datasheet.md and its plots from the last signoff run (make signoff), the sweep and a schematic
# run of the benches; a missed schematic row leaves its figure in the table, so its status is ignored
datasheet: sch gds merged
	rm -rf build/signoff/schematic
	-signoff sim $(CONFIG) sparam noise iip3 cancel power startup loop null ready step mode --schematic \
		--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --out build/signoff/schematic
	python3 -m rigtune.datasheet

clean:
	rm -rf build
