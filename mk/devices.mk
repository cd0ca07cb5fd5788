# device tables at the supply

.PHONY: tables device-tools snm-test

# Sweep the kit devices at every corner; write the tables and the Id-vs-L plot
tables: | device-tools
	python3 measure/devtables.py

# Stop early without the simulators
device-tools:
	@command -v signoff > /dev/null || { echo "tables: signoff not found on PATH" >&2; exit 1; }
	@command -v ngspice > /dev/null || { echo "tables: ngspice not found on PATH" >&2; exit 1; }
	@python3 -c "import matplotlib" 2> /dev/null || \
		{ echo "tables: python3 has no matplotlib (pip install matplotlib)" >&2; exit 1; }

# Run the hold-SNM measurement's tests
snm-test:
	python3 -m pytest -q tests/test_snm.py
