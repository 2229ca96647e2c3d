"""Kit lookup: a name that is not installed, a PDK_ROOT without the kit."""

import re

import pytest

from iroprim import kit as k
from iroprim.kit import KitError
from iroprim.primitives.rings import TapRing


def test_installed_kit_loads(kit):
    assert kit.magicrc.is_file()


def test_unknown_kit_name_raises():
    with pytest.raises(KitError, match="'nokit'"):
        k.load("nokit")


def test_unknown_kit_name_from_environment_raises(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="'nokit'"):
        k.load()


def test_primitive_without_kit_uses_environment_and_raises(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError):
        TapRing(width=4, height=4)


def test_pdk_root_without_the_kit_raises(tmp_path):
    with pytest.raises(KitError, match="not installed under"):
        k.load("sky130A", tmp_path)


def test_pdk_root_from_environment_without_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        k.load()
