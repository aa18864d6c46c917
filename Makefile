CONFIG := signoff/ramis.toml
SIM := signoff sim $(CONFIG)

.PHONY: function check test signoff vth-sweep vfall-plot

# whole circuit at typical
function:
	$(SIM) trip --corner tt --samples 0
	$(SIM) function --corner tt --samples 0
	@grep -h '^# rst_n' build/signoff/ramis.sim.function/spec/function/tt/post.log

check: test signoff

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

vth-sweep:
	python3 tools/vth_sweep.py

vfall-plot:
	python3 tools/plot_vfall.py
