# idring: `make` builds everything on the embedded default, `make test` signs it off.
VENV   := .venv
IDRING := $(VENV)/bin/idring
export PDK := ihp-sg13g2
# every cache and settings folder the tools write inside the build tree, never under $HOME:
# `make`, `make test` and .ci/run work alike with HOME pointing at an empty folder. Measured
# with an empty HOME: matplotlib writes its font cache and config folder, and pip runs
# `rustc --version` for its user agent, so a rustup proxy on PATH writes its settings file.
# klayout (the kit's DRC/LVS) wrote nothing there: KLAYOUT_HOME keeps the user's own klayout
# settings and macros out of those runs. PIP_CACHE_DIR and XDG_CACHE_HOME: where pip and the
# tools that follow XDG cache, when they do (nothing was written there on this machine).
CACHE := $(CURDIR)/build/cache
export PIP_CACHE_DIR := $(CACHE)/pip
export MPLCONFIGDIR := $(CACHE)/matplotlib
export KLAYOUT_HOME := $(CACHE)/klayout
export XDG_CACHE_HOME := $(CACHE)/xdg
export RUSTUP_HOME := $(CACHE)/rustup

.PHONY: all cells table place views signoff reports test hot clean unmet release check-clean

# the main job: cells, their characterisation after extraction, every view and the test
# structures; it rewrites exactly what is committed of them (views/, docs/, reports/), byte for byte
all: cells table place

$(VENV)/.stamp: pyproject.toml scripts/setup.sh scripts/check_tools.sh scripts/constraints.txt
	bash scripts/setup.sh

cells: $(VENV)/.stamp
	$(IDRING) cells build --all

# extracted characterisation at the library's corners (typ/slow/fast, -40/27/125 C), then LEF,
# Liberty, Verilog, datasheets and reports/table.md
table: cells
	$(IDRING) table

# test structures (tests/cases/): placed, routed, proved, traced, kit DRC/LVS; their reports
# (reports/place_<name>.md) and plan PNGs (docs/place/)
CASES := tests/cases/chain8.yaml tests/cases/mix3.yaml
place: cells
	for c in $(CASES); do $(IDRING) place $$c --signoff --report || exit 1; done

views: $(VENV)/.stamp
	$(IDRING) views

# kit DRC/LVS on every cell, arrays and fault copies; rewrites reports/signoff.md
signoff: $(VENV)/.stamp
	$(IDRING) signoff --report

test: $(VENV)/.stamp
	$(VENV)/bin/pytest -q

# 150 C (and the fast corner's function, swing and breakdown): not in CI. Its last step writes
# reports/hot.json (the run named: commit, command, cores, date; each cell's swing and Vce per
# condition) whatever the tests' status, so a failing run is on the list of figures too.
hot: $(VENV)/.stamp
	@start=$$(date +%s); status=0; \
	$(VENV)/bin/pytest -q -p no:cacheprovider -m hot tests/test_hot.py || status=$$?; \
	$(IDRING) check breakdown --hot --report || status=$$?; \
	$(VENV)/bin/python -m idring.unmet hot "make hot" $$status $$(( $$(date +%s) - start )) || status=$$?; \
	exit $$status

# `make` on this tree, then nothing it rewrote may differ from what is committed
check-clean: all
	@git status --porcelain | { ! grep . ; } && echo "make left the work tree clean"

# the stated figures not met, from what the last checks measured (.ci/run writes it too)
unmet: $(VENV)/.stamp
	$(IDRING) unmet --print

# tags v<version>; refused while reports/unmet.md holds a row or the tree is not clean
release: $(VENV)/.stamp
	$(IDRING) release

clean:
	rm -rf build

reports: signoff
	$(IDRING) report sim
