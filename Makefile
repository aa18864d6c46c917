CONFIG := signoff/ramis.toml
CONFIGS := signoff/ramis_ref.toml signoff/ramis_cmp.toml signoff/ramis_bias.toml signoff/ramis_div.toml \
	signoff/ramis_out.toml signoff/ramis.toml signoff/ramis_macro.toml
SIM := signoff sim $(CONFIG)
DRAWN := $(sort $(patsubst layout/%.py,%,$(wildcard layout/ramis_*.py)))
GDS := $(DRAWN:%=build/gds/%.gds)
EXTRACTED := build/extracted/ramis_ref.spice build/extracted/ramis_div.spice
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: function check test gds rules signoff vth-sweep vfall-plot crossings layout-plots datasheet-plots model model-corners

# whole circuit at typical
function: gds $(EXTRACTED)
	$(SIM) trip --corner tt --samples 0
	$(SIM) function --corner tt --samples 0
	@grep -h '^# rst_n' build/signoff/ramis.sim.function/spec/function/tt/post.log

# trip-point model against the transistors at typical
model: gds $(EXTRACTED)
	$(SIM) model --corner tt --samples 0

# the model at the three corners, and the process spread of its falling threshold
model-corners: gds $(EXTRACTED)
	$(SIM) model --corner tt,ss_cold,ff_hot --samples 0 --out build/model
	python3 model/ramis_model.py --spread build/model

# each step runs even when an earlier one fails, so the log shows every verdict
check:
	status=0; $(MAKE) test || status=1; $(MAKE) rules || status=1; $(MAKE) signoff || status=1; exit $$status

test:
	python3 -m pytest -q tests

# drawn blocks
gds: $(GDS)

build/gds/ramis_div.gds: tools/write_divider.py

build/gds/%.gds: layout/%.py
	$(KLAYOUT) $<

# the reference's fingers, its long repeated instances once with a multiplier, for the whole-circuit runs
build/extracted/ramis_ref.spice: build/gds/ramis_ref.gds cells/ramis_ref.spice tools/group_fingers.py
	signoff extract signoff/ramis_ref.toml ramis_ref --to build/magic
	mkdir -p build/extracted
	python3 tools/group_fingers.py --merge build/magic/ramis_ref.spice cells/ramis_ref.spice ramis_ref > $@.part
	mv $@.part $@

# the divider's rhigh strips as the schematic's pieces, with all of their capacitance
build/extracted/ramis_div.spice: build/gds/ramis_div.gds cells/ramis_div.spice tools/group_strings.py tools/write_divider.py
	signoff extract signoff/ramis_div.toml ramis_div --to build/magic
	mkdir -p build/extracted
	python3 tools/group_strings.py build/magic/ramis_div.spice cells/ramis_div.spice ramis_div > $@.part
	mv $@.part $@

rules: $(GDS)
	python3 tools/layout_rules.py $(GDS)

layout-plots: $(GDS)
	for cell in $(DRAWN); do python3 layout/plot.py --cell $$cell || exit 1; done

# every configuration, each run to its verdict
signoff: $(GDS) $(EXTRACTED)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# range crossings outside the sign-off corners, by hand
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := tt,ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := ref_line ref_start bias_start div_dc trip

crossings: gds $(EXTRACTED)
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/$$bench || status=1; \
	done; exit $$status

vth-sweep:
	python3 tools/vth_sweep.py

vfall-plot:
	python3 tools/plot_vfall.py

# datasheet plots from the last make signoff and an idd sweep over the supply. signoff sim holds the
# tt-only current limits to every corner and exits 1 at ff_hot, so the sweep's status is ignored, and
# the plot script fails on any run that left no value.
SIGNOFF_SPEC := build/signoff/ramis/spec
IDD_SWEEP := build/datasheet/idd
IDD_SUPPLIES := 1.14,1.17,1.2,1.23,1.26
MODEL_JSON := build/signoff/ramis.sim.model/spec/model/tt/model.json

datasheet-plots: gds $(EXTRACTED)
	@test -f $(SIGNOFF_SPEC)/values.csv || { echo "no $(SIGNOFF_SPEC)/values.csv: run make signoff first"; exit 1; }
	$(SIM) idd --corner tt,ss_cold,ff_hot --samples 0 --at vdd=$(IDD_SUPPLIES) --out $(IDD_SWEEP) || true
	$(SIM) model --corner tt --samples 0
	python3 tools/plot_datasheet.py $(SIGNOFF_SPEC) --idd $(IDD_SWEEP)/spec --supplies $(IDD_SUPPLIES) \
		--model $(MODEL_JSON) --to doc
