# node-bridge: make cells (build every cell through all sign-off gates),
# make test (the test suite, after the build), make unmet, make corners.
PY ?= python3
# jobs at once, in the build and in the test suite: the machine's cores
JOBS ?= $(shell nproc)

.PHONY: cells test unmet corners clean

# klayout-pex's venv is installed by a job of the build (tools/install_kpex.sh)
cells:
	$(PY) -m nodebridge.build -j $(JOBS)

corners:
	$(PY) -m nodebridge.build --corners all -j $(JOBS)

test: cells
	$(PY) -c "import pytest, xdist" 2>/dev/null || $(PY) -m pip install -q "pytest==9.2.0" "pytest-xdist==3.8.0"
	$(PY) -m pytest -q -p no:cacheprovider -n $(JOBS) --dist loadfile tests
	$(PY) -m nodebridge.unmet

unmet:
	$(PY) -c "import pytest" 2>/dev/null || $(PY) -m pip install -q "pytest==9.2.0"
	$(PY) -m nodebridge.unmet

clean:
	rm -rf build
