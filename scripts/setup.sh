#!/usr/bin/env bash
# One-time set-up, called by make: the tools and the kit (check_tools.sh, which installs what
# Debian serves), then the Python 3.12 venv with the pinned packages. Nothing here reads the
# user's home folder: Python 3.12 is found on PATH or under pyenv's root; pip's cache is where
# the Makefile puts it (PIP_CACHE_DIR, inside the build tree).
set -euo pipefail
cd "$(dirname "$0")/.."

bash scripts/check_tools.sh

# klayout-pex needs Python 3.12: python3.12 on PATH when it runs (a pyenv shim runs only when
# pyenv selects a 3.12), else the newest 3.12 under `pyenv root` (or $PYENV_ROOT)
find_python312() {
  if python3.12 -V >/dev/null 2>&1; then
    command -v python3.12
    return
  fi
  local root="${PYENV_ROOT:-}"
  if [ -z "$root" ] && command -v pyenv >/dev/null 2>&1; then
    root=$(pyenv root)
  fi
  local found=""
  if [ -n "$root" ]; then
    found=$(ls -d "$root"/versions/3.12*/bin/python3.12 2>/dev/null | sort -V | tail -n 1)
  fi
  if [ -z "$found" ]; then
    echo "setup: Python 3.12 not found (klayout-pex needs it): put python3.12 on PATH, or install it with pyenv (pyenv install 3.12) and set PYENV_ROOT or put pyenv on PATH" >&2
    exit 2
  fi
  echo "$found"
}
py=$(find_python312)

# a venv is only complete with its stamp: a broken half-made one is removed and made again
if [ ! -f .venv/.stamp ]; then
  rm -rf .venv
  trap 'rm -rf .venv' ERR
  "$py" -m venv .venv
  .venv/bin/pip install -q --upgrade pip
fi
# editable install with the pinned dependencies from pyproject.toml, and every package they
# pull in at the version constraints.txt gives
.venv/bin/pip install -q -c scripts/constraints.txt -e .
trap - ERR
touch .venv/.stamp
echo "setup: ok ($(.venv/bin/python -V))"
