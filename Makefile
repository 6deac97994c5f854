CONFIG := signoff/aubade_chirp.toml
BENCHES := sparam_high sparam_low idle_high idle_low compression_high compression_low range_settle

.PHONY: setup test pytest signoff typical clean

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the project's test command
test: setup pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff:
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

# the driver's benches at the typical corner, schematic netlist
typical: setup
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

clean:
	rm -rf build .pytest_cache
