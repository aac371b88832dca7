# Colpim channel: benches, measurement tests and sign-off

CONFIG := signoff/colpim.toml
BENCHES := levels function dc_surface ac_ports offset feedthrough ripple stability power startup
CORNER ?= tt

.PHONY: all typical test pytest signoff clean

all: typical

# every bench once at one corner, then the rows of the tables that signoff leaves
typical:
	@status=0; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) > /dev/null || status=1; done; \
	head -n 2 build/signoff/colpim.sim.levels/spec/table.md; \
	for bench in $(BENCHES); do tail -n +3 build/signoff/colpim.sim.$$bench/spec/table.md; done; \
	exit $$status

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
