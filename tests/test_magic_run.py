"""iroprim.magic.run fails loudly."""

import pytest

from iroprim import magic
from iroprim.magic import MagicError


def test_script_writing_no_gds_raises_naming_log(kit, tmp_path):
    workdir = tmp_path / "run"
    with pytest.raises(MagicError) as caught:
        magic.run("box values 0 0 0 0\n", workdir, kit, gds_name="nothing.gds")
    assert "nothing.gds" in str(caught.value)
    assert str(workdir / "magic.log") in str(caught.value)
    assert (workdir / "magic.log").is_file()


def test_tcl_error_raises_nonzero_exit(kit, tmp_path):
    workdir = tmp_path / "run"
    with pytest.raises(MagicError, match="exited with 3") as caught:
        magic.run("error {deliberate failure}\n", workdir, kit)
    assert str(workdir / "magic.log") in str(caught.value)
    assert "deliberate failure" in (workdir / "magic.log").read_text()


def test_unknown_command_raises(kit, tmp_path):
    with pytest.raises(MagicError, match="exited with"):
        magic.run("no_such_magic_command\n", tmp_path / "run", kit)


def test_missing_magic_executable_raises(kit, tmp_path):
    with pytest.raises(MagicError, match="no_such_magic"):
        magic.run("box values 0 0 0 0\n", tmp_path / "run", kit, magic="no_such_magic")


def test_script_without_gds_name_returns_workdir(kit, tmp_path):
    workdir = tmp_path / "run"
    assert magic.run("box values 0 0 0 0\n", workdir, kit) == workdir
