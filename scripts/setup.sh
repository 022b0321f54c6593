#!/usr/bin/env bash
# One-time set-up, called by make: the Python 3.12 venv with the pinned packages, and a
# check that the kit and the tools idring drives are on this machine.
set -euo pipefail
cd "$(dirname "$0")/.."

py=""
if command -v pyenv >/dev/null 2>&1 && PYENV_VERSION=3.12.1 python3.12 -V >/dev/null 2>&1; then
  py="env PYENV_VERSION=3.12.1 python3.12"       # klayout-pex needs Python 3.12
elif [ -x "${HOME}/.pyenv/versions/3.12.1/bin/python" ]; then
  py="${HOME}/.pyenv/versions/3.12.1/bin/python"
elif command -v python3.12 >/dev/null 2>&1; then
  py="python3.12"
else
  echo "setup: Python 3.12 not found (klayout-pex needs it); install it, e.g. pyenv install 3.12.1" >&2
  exit 2
fi

# a venv is only complete with its stamp: a broken half-made one is removed and made again
if [ ! -f .venv/.stamp ]; then
  rm -rf .venv
  trap 'rm -rf .venv' ERR
  $py -m venv .venv
  .venv/bin/pip install -q --upgrade pip
fi
# editable install with the pinned dependencies from pyproject.toml, and every package they
# pull in at the version constraints.txt gives
.venv/bin/pip install -q -c scripts/constraints.txt -e .
trap - ERR
touch .venv/.stamp

missing=()
for t in ngspice; do command -v "$t" >/dev/null 2>&1 || missing+=("$t"); done
if [ ${#missing[@]} -gt 0 ]; then
  if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    apt-get install -y -q "${missing[@]}"
  else
    echo "setup: missing tools: ${missing[*]}" >&2; exit 2
  fi
fi
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT must point at a folder with ihp-sg13g2" >&2; exit 2; }
[ -x "${PYTHON_EXE:-/nonexistent}" ] || { echo "setup: PYTHON_EXE (the Python for the kit's run_drc.py/run_lvs.py) is not set" >&2; exit 2; }
echo "setup: ok ($(.venv/bin/python -V))"
