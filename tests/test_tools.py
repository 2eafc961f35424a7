"""Tool check tests"""

import os
import stat

from pdbgr import tools


def fake_tool(folder, name):
    path = folder / name
    path.write_text("#!/bin/sh\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def test_all_present(tmp_path):
    for name in ("ngspice", "magic"):
        fake_tool(tmp_path, name)
    assert tools.missing(["ngspice", "magic"], path=str(tmp_path)) == []


def test_one_missing_is_named(tmp_path):
    fake_tool(tmp_path, "ngspice")
    assert tools.missing(["ngspice", "magic"], path=str(tmp_path)) == ["magic"]


def test_main_names_missing_tool(tmp_path, monkeypatch, capsys):
    fake_tool(tmp_path, "ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert tools.main(["ngspice", "netgen"]) == 1
    error = capsys.readouterr().err
    assert "netgen is not on PATH" in error
    assert "ngspice" not in error


def test_main_without_names_fails(capsys):
    assert tools.main([]) == 2


def test_machine_has_the_tools():
    wanted = ["ngspice", "magic", "netgen", "klayout", "yosys", "iverilog", "verilator", "openroad", "signoff"]
    assert tools.missing(wanted, path=os.environ["PATH"]) == []
