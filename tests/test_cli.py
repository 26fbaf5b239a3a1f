import shutil
from pathlib import Path

import pytest

from fescue_sizer import cli

ROOT = Path(__file__).resolve().parent.parent
COPIED = ("spec", "signoff", "cells", "benches")


def tree(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


@pytest.fixture
def project(tmp_path, monkeypatch):
    folder = tmp_path / "project"
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    kit = tmp_path / "pdk"
    (kit / "sky130A/libs.tech/magic").mkdir(parents=True)
    (kit / "sky130A/libs.tech/magic/sky130A.magicrc").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.chdir(folder)
    return folder


def refused(project, capsys, argv):
    before = tree(project)
    code = cli.main(argv)
    message = capsys.readouterr().err
    assert code == 2
    assert message.startswith("fescue-sizer: error: ")
    assert not (project / "build").exists()
    assert not (project / "layout").exists()
    assert tree(project) == before
    return message


# UNKNOWN CELL

@pytest.mark.parametrize("command", ["layout", "signoff"])
def test_unknown_cell(project, capsys, command):
    message = refused(project, capsys, [command, "nocell"])
    assert "unknown cell 'nocell'" in message


# MISSING SPEC FILE

@pytest.mark.parametrize("command", ["layout", "signoff"])
def test_missing_spec_file(project, capsys, command):
    (project / "spec/ffbias.toml").unlink()
    message = refused(project, capsys, [command, "ffbias"])
    assert "spec/ffbias.toml" in message
    assert "no such spec file" in message


def test_garbled_spec_file(project, capsys):
    (project / "spec/ffbias.toml").write_text("[pair\nw_um = 5\n")
    message = refused(project, capsys, ["layout", "ffbias"])
    assert "spec/ffbias.toml" in message
    assert "not valid TOML" in message


# KIT

@pytest.mark.parametrize("command", ["layout", "signoff"])
def test_unknown_kit(project, capsys, command):
    message = refused(project, capsys, [command, "ffbias", "--kit", "nokit"])
    assert "unknown kit 'nokit'" in message


@pytest.mark.parametrize("command", ["layout", "signoff"])
def test_pdk_root_unset(project, capsys, monkeypatch, command):
    monkeypatch.delenv("PDK_ROOT")
    message = refused(project, capsys, [command, "ffbias"])
    assert "PDK_ROOT is not set" in message


@pytest.mark.parametrize("command", ["layout", "signoff"])
def test_pdk_root_empty(project, capsys, monkeypatch, tmp_path, command):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    message = refused(project, capsys, [command, "ffbias"])
    assert "sky130A" in message
    assert str(empty) in message


def test_kit_without_magic_rc(project, capsys, monkeypatch, tmp_path):
    bare = tmp_path / "bare"
    (bare / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(bare))
    message = refused(project, capsys, ["layout", "ffbias"])
    assert "sky130A.magicrc" in message


# BAD SPEC NUMBERS KEEP THE LAST LAYOUT
@pytest.mark.parametrize("line, replacement, message", [
    ("w_um = 5.0", "w_um = nan", "spec key 'pair.w_um' must be a finite number"),
    ("l_um = 19.5", "l_um = inf", "spec key 'resistor.l_um' must be a finite number"),
    ("ratio = 8", "ratio = 2.5", "spec key 'pair.ratio' must be a whole number"),
])
@pytest.mark.parametrize("command", ["layout", "signoff"])
def test_bad_spec_number_keeps_the_layout(project, capsys, command, line, replacement, message):
    (project / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "ffbias.tcl", project / "layout" / "ffbias.tcl")
    before = (project / "layout" / "ffbias.tcl").read_bytes()
    path = project / "spec" / "ffbias.toml"
    assert line in path.read_text()
    path.write_text(path.read_text().replace(line, replacement, 1))
    assert cli.main([command, "ffbias"]) == 2
    assert message in capsys.readouterr().err
    assert (project / "layout" / "ffbias.tcl").read_bytes() == before
    assert not (project / "build" / "gds").exists()
