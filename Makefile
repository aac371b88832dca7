# Colpim channel: benches, measurement tests and sign-off

CONFIG := signoff/colpim.toml
BENCHES := levels function dc_surface ac_ports offset feedthrough ripple stability power startup
CORNER ?= tt

.PHONY: all typical test pytest signoff clean

all: typical

# every bench once at one corner, then the table that signoff leaves
typical:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	@cat build/signoff/colpim.sim.startup/spec/table.md

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
