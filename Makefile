# idring: `make` builds everything on the embedded default, `make test` signs it off.
VENV   := .venv
IDRING := $(VENV)/bin/idring
export PDK := ihp-sg13g2

.PHONY: all cells table views signoff reports test hot clean

# the main job: cells, their characterisation after extraction, and every view
all: cells table

$(VENV)/.stamp: pyproject.toml scripts/setup.sh
	bash scripts/setup.sh

cells: $(VENV)/.stamp
	$(IDRING) cells build --all

# extracted characterisation at typ/slow, -40/27/125 C, then LEF, Liberty, Verilog, datasheets
table: cells
	$(IDRING) table

views: $(VENV)/.stamp
	$(IDRING) views

# kit DRC/LVS on every cell, arrays and fault copies; rewrites reports/signoff.md
signoff: $(VENV)/.stamp
	$(IDRING) signoff --report

test: $(VENV)/.stamp
	$(VENV)/bin/pytest -q

# fast corner and 150 C: not in CI
hot: $(VENV)/.stamp
	$(VENV)/bin/pytest -q -m hot
	$(IDRING) check breakdown --hot --report
	$(IDRING) table --corner fast --temp -40,27,125

clean:
	rm -rf build

reports: signoff
	$(IDRING) report sim
