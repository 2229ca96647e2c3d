"""The venv's interpreter can start CACE's command."""

import subprocess
import sys


def test_cace_imports_on_this_interpreter():
    done = subprocess.run([sys.executable, "-c", "import tkinter, cace.__main__"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, (
        f"{sys.executable} can't import what CACE imports on start "
        f"(tkinter comes with python3-tk for the distribution's python3):\n{done.stderr}")


def test_a_module_that_is_not_there_fails_the_same_probe():
    done = subprocess.run([sys.executable, "-c", "import tkinter, nokit_module"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "nokit_module" in done.stderr
