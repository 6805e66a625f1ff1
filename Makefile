# node-bridge: make cells (build every cell through all sign-off gates),
# make test (the test suite, after the build), make unmet, make corners.
PY ?= python3
KPEX := .venv-kpex/bin/kpex

.PHONY: cells test unmet corners clean

$(KPEX):
	bash tools/install_kpex.sh

cells: $(KPEX)
	$(PY) -m nodebridge.build

corners: $(KPEX)
	$(PY) -m nodebridge.build --corners all

test: cells
	$(PY) -c "import pytest" 2>/dev/null || $(PY) -m pip install -q "pytest==9.2.0"
	$(PY) -m pytest -q -p no:cacheprovider tests
	$(PY) -m nodebridge.unmet

unmet:
	$(PY) -c "import pytest" 2>/dev/null || $(PY) -m pip install -q "pytest==9.2.0"
	$(PY) -m nodebridge.unmet

clean:
	rm -rf build
