"""CACE's script hook: the figures of one simulation, by cace/characterise.py."""

import importlib.util
import sys
from pathlib import Path

_path = Path(__file__).resolve().parents[1] / "characterise.py"
_spec = importlib.util.spec_from_file_location("lna_characterise", _path)
characterise = importlib.util.module_from_spec(_spec)
# dataclasses look their module up by name while the module runs
sys.modules[_spec.name] = characterise
_spec.loader.exec_module(characterise)


def postprocess(results, conditions):
    return characterise.postprocess(results, conditions)
