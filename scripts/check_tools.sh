#!/usr/bin/env bash
# The tools idring, its tests and .ci/run run, each looked up on PATH, and the kit. What Debian
# serves is installed with apt-get when this runs as root on a machine with apt-get; for
# everything else (and when it cannot install) it prints one line per missing tool, saying
# what runs it and where the project expects it, and exits 2. setup.sh runs it first; it also
# runs alone, in a few seconds: `bash scripts/check_tools.sh`.
set -uo pipefail
cd "$(dirname "$0")/.."

# command, Debian package, what runs it
DEBIAN=(
  "ngspice|ngspice|every simulation (idring/charact/ngspice.py)"
  "iverilog|iverilog|the Verilog view's and the latch bench's compile (idring/views/verilog.py, idring/charact/seqbench.py)"
  "vvp|iverilog|the Verilog view's and the latch bench's run"
  "klayout|klayout|the kit's run_drc.py and run_lvs.py (they call klayout -b)"
  "git|git|idring release, idring unmet (the tree's state), make check-clean"
  "make|make|the README's two commands and .ci/run"
  "patch|patch|the fault tests (tests/faults/tree.py plants each fault with GNU patch)"
  "taskset|util-linux|.ci/run (make test on two cores)"
  "nproc|coreutils|.ci/run (the cores of its record)"
  "python3|python3|.ci/run (the cores it may use)"
)
# command, where the project expects it. Debian serves OpenSTA only as opensta
# 0~20191111 (a 2019 snapshot); the Liberty and SDC checks of tests/test_views.py run with the
# OpenSTA built with OpenROAD, so set-up does not install Debian's. openroad is not listed: no
# step runs it yet (the OpenROAD block is not built).
ELSEWHERE=(
  "sta|OpenSTA as built with OpenROAD (Debian's opensta is a 2019 snapshot), on PATH: tests/test_views.py reads every Liberty file with it"
)

missing() {           # the commands of the given "cmd|..." rows that PATH lacks
  local row
  for row in "$@"; do
    command -v "${row%%|*}" >/dev/null 2>&1 || echo "$row"
  done
}

# Debian packages of the missing tools, installed when this process may (root, apt-get on
# PATH); the package index is refreshed only when the first attempt fails
install_from_debian() {
  local pkgs
  pkgs=$(printf '%s\n' "$@" | cut -d'|' -f2 | sort -u | tr '\n' ' ')
  [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1 || return 0
  echo "setup: installing from Debian: $pkgs"
  export DEBIAN_FRONTEND=noninteractive
  # shellcheck disable=SC2086
  apt-get install -y -q $pkgs || { apt-get update -q && apt-get install -y -q $pkgs; }
}

failed=0
fail() { echo "setup: $*" >&2; failed=1; }

mapfile -t lacking < <(missing "${DEBIAN[@]}")
if [ ${#lacking[@]} -gt 0 ]; then
  install_from_debian "${lacking[@]}"
  mapfile -t lacking < <(missing "${DEBIAN[@]}")
  for row in "${lacking[@]}"; do
    IFS='|' read -r cmd pkg what <<<"$row"
    fail "$cmd not found on PATH (used by $what): install the Debian package $pkg (apt-get install $pkg, as root)"
  done
fi
mapfile -t lacking < <(missing "${ELSEWHERE[@]}")
for row in "${lacking[@]}"; do
  IFS='|' read -r cmd where <<<"$row"
  fail "$cmd not found on PATH: the project expects $where"
done

# the kit and the Python its DRC/LVS scripts run with: never installed by this script
if [ -z "${PDK_ROOT:-}" ]; then
  fail "PDK_ROOT is not set: export PDK_ROOT=/path/containing/ihp-sg13g2 (the IHP SG13G2 kit)"
elif [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  fail "no ihp-sg13g2 kit under PDK_ROOT=$PDK_ROOT (the project expects $PDK_ROOT/ihp-sg13g2)"
fi
if [ -z "${PYTHON_EXE:-}" ] || [ ! -x "$PYTHON_EXE" ]; then
  fail "PYTHON_EXE='${PYTHON_EXE:-}' is not an executable: export PYTHON_EXE=the Python that runs the kit's run_drc.py/run_lvs.py (with klayout.db)"
elif ! "$PYTHON_EXE" -c 'import klayout.db' >/dev/null 2>&1; then
  fail "PYTHON_EXE=$PYTHON_EXE cannot import klayout.db, which the kit's run_drc.py/run_lvs.py need"
fi
if [ -n "${PDK:-}" ] && [ "$PDK" != ihp-sg13g2 ]; then
  echo "setup: note: PDK=$PDK here; idring stops unless PDK is ihp-sg13g2 or unset (make exports PDK=ihp-sg13g2)" >&2
fi
exit $((failed * 2))
