# idring: `make` builds everything on the embedded default, `make test` signs it off.
VENV   := .venv
IDRING := $(VENV)/bin/idring
export PDK := ihp-sg13g2

.PHONY: all cells signoff reports test clean

all: cells

$(VENV)/.stamp: pyproject.toml scripts/setup.sh
	bash scripts/setup.sh

cells: $(VENV)/.stamp
	$(IDRING) cells build --all

# kit DRC/LVS on every cell, arrays and fault copies; rewrites reports/signoff.md
signoff: $(VENV)/.stamp
	$(IDRING) signoff --report

test: $(VENV)/.stamp
	$(VENV)/bin/pytest -q

clean:
	rm -rf build

reports: signoff
