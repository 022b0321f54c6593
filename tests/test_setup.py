"""Set-up needs nothing by hand, and a wrong kit is told plainly.

scripts/check_tools.sh (run by scripts/setup.sh) is run on copies of scripts/ with a PATH of
links to this machine's commands minus the ones a case takes away; apt-get is always taken
away, so nothing is installed and the check reports what it would otherwise install. `idring`
runs with a made-up kit name (nokit) or a kit root without the kit, and a stub ngspice first on
PATH records any simulation it is asked for."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from idring import kit, paths

SCRIPTS = paths.ROOT / "scripts"


def _path_without(tmp_path: Path, *names: str) -> str:
    """A folder of links to every command on PATH (the first of each name) except `names` and
    apt-get: a machine that lacks those commands and cannot install anything."""
    farm = tmp_path / "bin"
    farm.mkdir()
    skip = set(names) | {"apt-get"}
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for f in sorted(os.listdir(d)):
            src, dest = Path(d) / f, farm / f
            if f in skip or dest.exists() or dest.is_symlink() or not os.access(src, os.X_OK):
                continue
            dest.symlink_to(src)
    return str(farm)


def _scripts_copy(tmp_path: Path) -> Path:
    """scripts/ alone in a temporary tree: setup.sh there makes its venv in that tree."""
    tree = tmp_path / "tree"
    shutil.copytree(SCRIPTS, tree / "scripts")
    return tree


def _bash(script: Path, env: dict) -> subprocess.CompletedProcess:
    return subprocess.run(["/bin/bash", str(script)], capture_output=True, text=True, env=env)


def _env(**changes) -> dict:
    env = {k: v for k, v in os.environ.items() if k not in ("PYENV_ROOT", "PYENV_VERSION")}
    env.update(changes)
    return env


# --- the tools ---------------------------------------------------------------------------------
def test_check_tools_passes_on_this_machine(tmp_path):
    """The check can pass: every tool, the kit and PYTHON_EXE are here (nothing to install)."""
    tree = _scripts_copy(tmp_path)
    p = _bash(tree / "scripts" / "check_tools.sh", _env(PATH=_path_without(tmp_path), PDK=kit.NAME))
    assert p.returncode == 0, p.stderr


def test_setup_without_iverilog_and_without_apt_fails_naming_it_and_makes_no_venv(tmp_path):
    tree = _scripts_copy(tmp_path)
    p = _bash(tree / "scripts" / "setup.sh", _env(PATH=_path_without(tmp_path, "iverilog")))
    assert p.returncode == 2, (p.stdout, p.stderr)
    lines = [ln for ln in p.stderr.splitlines() if "not found on PATH" in ln]
    assert len(lines) == 1 and lines[0].startswith("setup: iverilog not found on PATH"), p.stderr
    assert "Debian package iverilog" in lines[0]
    assert not (tree / ".venv").exists()


def test_a_missing_debian_tool_is_installed_with_apt_get_and_the_index_refreshed_only_on_failure(tmp_path):
    """A stub apt-get (it records its calls, installs nothing) whose first install fails as on
    a machine without a package index: set-up, as root, installs, refreshes the index, installs
    again, and still reports the tool missing since nothing was installed; not as root, it
    never calls apt-get."""
    tree = _scripts_copy(tmp_path)
    farm = Path(_path_without(tmp_path, "iverilog"))
    log, tried = tmp_path / "apt.log", tmp_path / "apt.tried"
    (farm / "apt-get").write_text(
        f'#!/bin/sh\n# a stub apt-get: records its calls, installs nothing\necho "$*" >> {log}\n'
        f'case "$1" in install) [ -f {tried} ] && exit 0; touch {tried}; exit 100;; esac\n')
    (farm / "apt-get").chmod(0o755)
    p = _bash(tree / "scripts" / "check_tools.sh", _env(PATH=str(farm)))
    calls = log.read_text().splitlines() if log.exists() else []
    assert calls == (["install -y -q iverilog", "update -q", "install -y -q iverilog"] if os.geteuid() == 0 else [])
    assert p.returncode == 2 and "setup: iverilog not found on PATH" in p.stderr, p.stderr


def test_setup_without_opensta_says_where_the_project_expects_it(tmp_path):
    tree = _scripts_copy(tmp_path)
    p = _bash(tree / "scripts" / "check_tools.sh", _env(PATH=_path_without(tmp_path, "sta")))
    assert p.returncode == 2 and "sta not found on PATH: the project expects OpenSTA" in p.stderr, p.stderr


@pytest.mark.parametrize("root, said", [("", "PDK_ROOT is not set"), ("empty", "no ihp-sg13g2 kit under PDK_ROOT=")],
                         ids=["unset", "without-the-kit"])
def test_setup_without_the_kit_fails_naming_it(tmp_path, root, said):
    tree = _scripts_copy(tmp_path)
    (tmp_path / "empty").mkdir()
    env = _env(PATH=_path_without(tmp_path), PDK_ROOT=str(tmp_path / root) if root else "")
    p = _bash(tree / "scripts" / "check_tools.sh", env)
    assert p.returncode == 2 and said in p.stderr, p.stderr


def test_setup_without_python312_fails_plainly_and_makes_no_venv(tmp_path):
    """No python3.12 on PATH, no pyenv, no PYENV_ROOT: set-up says how to provide it."""
    tree = _scripts_copy(tmp_path)
    p = _bash(tree / "scripts" / "setup.sh", _env(PATH=_path_without(tmp_path, "python3.12", "pyenv")))
    assert p.returncode == 2 and "Python 3.12 not found" in p.stderr, (p.stdout, p.stderr)
    assert not (tree / ".venv").exists()


@pytest.mark.parametrize("script", ["setup.sh", "check_tools.sh"])
def test_setup_never_reads_home(script):
    text = (SCRIPTS / script).read_text()
    assert not re.search(r"\$\{?HOME\b|~/|(^|[\s\"'=])~($|[\s\"'/])", text, re.M), script


def _commands_run_by(folder: Path) -> set:
    """Command names the Python sources run by literal name: shutil.which with a quoted
    name, and subprocess.run or a `cmd = ` list whose first item is a quoted name."""
    found = set()
    for f in folder.rglob("*.py"):
        text = f.read_text()
        found |= set(re.findall(r'shutil\.which\("([\w.+-]+)"\)', text))
        found |= set(re.findall(r'(?:subprocess\.run\(|cmd = )\s*\["([\w.+-]+)"', text))
    return found


def test_every_tool_the_code_runs_is_checked():
    listed = set(re.findall(r'^\s*"([\w.+-]+)\|', (SCRIPTS / "check_tools.sh").read_text(), re.M))
    used = _commands_run_by(paths.ROOT / "idring") | _commands_run_by(paths.ROOT / "tests")
    assert {"ngspice", "iverilog", "vvp", "git", "sta", "make", "patch"} <= used      # the scan finds them
    assert used <= listed, sorted(used - listed)


# --- a wrong kit -------------------------------------------------------------------------------
def _sim_with_stub_ngspice(tmp_path: Path, **env_changes) -> tuple:
    """`idring sim cml_buf_x1` at typ 27 C with a stub ngspice first on PATH that records each
    call; returns the process and whether any simulation was started."""
    stub_dir = tmp_path / "stub"
    stub_dir.mkdir()
    called = tmp_path / "ngspice_called"
    stub = stub_dir / "ngspice"
    stub.write_text(f"#!/bin/sh\n# a stub ngspice: records the call, simulates nothing\ntouch {called}\nexit 1\n")
    stub.chmod(0o755)
    env = dict(os.environ, PATH=f"{stub_dir}{os.pathsep}{os.environ['PATH']}",
               IDRING_BUILD=str(tmp_path / "build"), **env_changes)
    p = subprocess.run([sys.executable, "-m", "idring.cli", "sim", "cml_buf_x1", "--corner", "typ", "--temp", "27"],
                       capture_output=True, text=True, env=env)
    return p, called.exists() or (tmp_path / "build" / "sim").exists()


def test_another_kit_name_stops_idring_before_any_simulation(tmp_path):
    p, simulated = _sim_with_stub_ngspice(tmp_path, PDK="nokit")
    assert p.returncode != 0 and "PDK=nokit" in p.stderr and "idring uses ihp-sg13g2" in p.stderr, p.stderr
    assert not simulated


def test_a_kit_root_without_the_kit_stops_idring_before_any_simulation(tmp_path):
    (tmp_path / "empty").mkdir()
    p, simulated = _sim_with_stub_ngspice(tmp_path, PDK=kit.NAME, PDK_ROOT=str(tmp_path / "empty"))
    assert p.returncode != 0 and f"no ihp-sg13g2 kit under PDK_ROOT={tmp_path / 'empty'}" in p.stderr, p.stderr
    assert "nokit" not in p.stderr                   # the word is only ever the name passed in
    assert not simulated


@pytest.mark.parametrize("read", [kit.kit_env, kit.pdk_root], ids=["kit_env", "pdk_root"])
def test_library_use_with_another_kit_name_stops_too(monkeypatch, read):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitMissing, match=r"PDK=nokit names another kit: idring uses ihp-sg13g2"):
        read()


def test_unset_pdk_is_ihp_sg13g2_and_set_for_the_kit_runs(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert kit.kit_env()["PDK"] == "ihp-sg13g2"


def test_commands_that_read_only_records_do_not_need_the_kit(tmp_path):
    env = dict(os.environ, PDK="nokit", PDK_ROOT=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "idring.cli", "cells", "list"], capture_output=True, text=True, env=env)
    assert p.returncode == 0 and "cml_buf_x1" in p.stdout.split(), p.stderr
