# zapshift-study. Two commands set everything up on a fresh machine:
#   make study   - the main study (installs the venv on first use)
#   make test    - the tests
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
KIT    ?=
TOPOLOGY ?=
MC_RUNS ?= 1000
ARGS   := $(if $(KIT),--kit $(KIT)) $(if $(TOPOLOGY),--topology $(TOPOLOGY))
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

.PHONY: study test mc hand stackup sim bench-sim layout drc lvs clean

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

study: $(VENV)/.installed
	$(PY) -m zapshift study $(ARGS)

test: $(VENV)/.installed
	$(PY) -m pytest -q

mc: $(VENV)/.installed
	$(PY) -m zapshift sim $(ARGS) --mc $(MC_RUNS)

hand: $(VENV)/.installed
	$(PY) -m zapshift hand $(ARGS)

stackup: $(VENV)/.installed
	$(PY) -m zapshift stackup $(ARGS)

sim: $(VENV)/.installed
	$(PY) -m zapshift sim $(ARGS)

bench-sim: $(VENV)/.installed
	$(PY) -m zapshift sim --benchmark --kit $(or $(KIT),sg13g2) --topology $(or $(TOPOLOGY),cross_coupled)

layout drc lvs: $(VENV)/.installed
	$(PY) -m zapshift $@ $(ARGS)

clean:
	rm -rf build
