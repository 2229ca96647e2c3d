"""make low-supply, which CI runs: every binding row at vdd 1.14 V at each
corner of the limits file, by signoff sim, whose exit fails the step."""

import re
import subprocess

from iroprim.sim import corners


def dry_run(root, *args):
    done = subprocess.run(["make", "-n", "low-supply", *args], cwd=root, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    [line] = [line for line in done.stdout.replace("\\\n", " ").splitlines()
              if line.startswith("signoff sim")]
    return line


def test_low_supply_runs_every_corner_of_the_limits_file_at_1p14_v(root):
    line = dry_run(root)
    listed = re.search(r"--corner (\S+)", line).group(1).split(",")
    assert listed == [corner.name for corner in corners.load(root=root)]
    assert "--at vdd=1.14" in line and "--samples 0" in line
    for bench in ("rf", "wake", "ac", "loop"):
        assert f" {bench} " in line


def test_ci_runs_low_supply_and_fails_with_it(root):
    text = (root / ".ci" / "run").read_text()
    assert 'make low-supply JOBS="$jobs" || status=1' in text


def test_low_supply_builds_nothing_between_sign_off_and_cace(root):
    # CI runs it after sign-off's extraction and before make cace-typical,
    # which refuses an extraction older than the GDS: a rebuild here failed
    # CI on a clean clone of 394821b
    done = subprocess.run(["make", "-n", "low-supply"], cwd=root, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "iroprim.build" not in done.stdout
    text = (root / ".ci" / "run").read_text()
    assert text.index("make low-supply") < text.index("make cace-typical")
