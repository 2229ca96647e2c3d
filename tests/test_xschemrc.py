"""The project's xschemrc: the kit's settings, and no TCP listener.

The kit's xschemrc sets bespice_listen_port 2022, and xschem opens a
server on that port at start-up whenever the variable is set, netlisting
too.  Each test runs xschem as the project's netlisting does (the same
options and environment) with a probe after start-up that writes the
channels xschem holds open; a server socket is a channel named sock*."""

import os
import shutil
import subprocess

import pytest

from iroprim.blocks import schematic

PROBE = ("set f [open {out} w]; "
         "puts $f \"channels [chan names]\"; "
         "puts $f \"bespice [expr {{[info exists bespice_listen_port] ? $bespice_listen_port : {{}}}}]\"; "
         "puts $f \"server [info exists bespice_server_getdata(server)]\"; "
         "puts $f \"library $XSCHEM_LIBRARY_PATH\"; "
         "close $f")


def probe(tmp_path, kit, root, rc, before=""):
    """What xschem holds open once started with ``rc`` while it netlists
    the core's schematic; ``before`` runs ahead of the probe."""
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = tmp_path / "probe.txt"
    env = {"PATH": os.environ.get("PATH", ""), "HOME": str(home),
           "PDK_ROOT": str(kit.root), "PDK": kit.name}
    command = [shutil.which("xschem") or "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc),
               "--tcl", f"append XSCHEM_LIBRARY_PATH {{:{root / 'xschem'}}}",
               "--command", before + PROBE.format(out=out),
               "-o", str(tmp_path), "-N", "probe.spice", str(root / "xschem" / "lna_core.sch")]
    done = subprocess.run(command, cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=60, env=env)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = dict(line.split(" ", 1) if " " in line else (line, "")
                 for line in out.read_text().splitlines())
    return lines


def sockets(found):
    return [name for name in found["channels"].split() if name.startswith("sock")]


def test_netlisting_reads_the_projects_rc():
    assert schematic.rcfile() == schematic.PROJECT_RC
    assert schematic.PROJECT_RC.is_file()
    text = schematic.PROJECT_RC.read_text()
    assert "source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc" in text


def test_netlisting_leaves_no_port_open(tmp_path, kit, root):
    found = probe(tmp_path, kit, root, schematic.rcfile())
    assert sockets(found) == []
    assert found["bespice"] == ""
    assert found["server"] == "0"
    # the kit's settings still stand: its device symbols are on the path
    assert f"{kit.root / kit.name}/libs.tech/xschem" in found["library"]
    assert (tmp_path / "probe.spice").is_file()


def test_the_probe_sees_a_server_socket(tmp_path, kit, root):
    """The probe's own listener, on the loopback at a port the system
    picks, closed as xschem exits: the probe reads a server socket as one."""
    found = probe(tmp_path, kit, root, schematic.rcfile(),
                  before="socket -server {} -myaddr 127.0.0.1 0; ")
    assert len(sockets(found)) == 1


def test_a_missing_project_rc_fails_the_netlisting(tmp_path, kit, root, monkeypatch):
    monkeypatch.setattr(schematic, "PROJECT_RC", tmp_path / "none" / "xschemrc")
    with pytest.raises(schematic.XschemError, match="no xschemrc"):
        schematic.run_xschem(root / "xschem" / "lna_core.sch", tmp_path / "out", "core.spice", kit,
                             True, tmp_path / "home")
