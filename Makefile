CONFIG := signoff/ramis.toml
CONFIGS := signoff/ramis_ref.toml signoff/ramis.toml
SIM := signoff sim $(CONFIG)
CORE := ramis_ref
GDS := $(CORE:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: function check test gds rules signoff vth-sweep vfall-plot crossings layout-plots

# whole circuit at typical
function: gds
	$(SIM) trip --corner tt --samples 0
	$(SIM) function --corner tt --samples 0
	@grep -h '^# rst_n' build/signoff/ramis.sim.function/spec/function/tt/post.log

check: test rules signoff

test:
	python3 -m pytest -q tests

# drawn core
gds: $(GDS)

build/gds/%.gds: layout/%.py
	$(KLAYOUT) $<

rules: $(GDS)
	python3 tools/layout_rules.py $(GDS)

layout-plots: $(GDS)
	python3 layout/plot.py

# every configuration, each run to its verdict
signoff: $(GDS)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# range crossings outside the sign-off corners, by hand
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := tt,ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
CROSSING_BENCHES := ref_line ref_start bias_start div_dc trip

crossings:
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/$$bench || status=1; \
	done; exit $$status

vth-sweep:
	python3 tools/vth_sweep.py

vfall-plot:
	python3 tools/plot_vfall.py
