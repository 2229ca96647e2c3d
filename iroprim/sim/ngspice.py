"""Run ngspice in batch on a deck, one thread, in a folder of its own, and
read the figures it prints as 'name = number'."""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

NGSPICE_TIMEOUT_S = 300
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# ngspice goes on after many faults and says so only in its log
FATAL = re.compile(r"^(Error|ERROR)\b|doAnalyses:|simulation\(s\) aborted|"
                   r"could not find a valid modelname|Unable to find definition|"
                   r"no such vector|Timestep too small|singular matrix", re.M)


class SimulationError(RuntimeError):
    pass


def run(deck: str, folder: Path, timeout: float = NGSPICE_TIMEOUT_S,
        ngspice: str = "ngspice") -> str:
    """Output of ``ngspice -b`` on ``deck`` in ``folder`` (emptied first).

    Raises SimulationError naming the log when ngspice is missing, exits
    non-zero, times out, or prints an error.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    exe = shutil.which(ngspice)
    if exe is None:
        raise SimulationError(f"ngspice not found on PATH ({ngspice})")
    (folder / "deck.spice").write_text(deck)
    log = folder / "ngspice.log"
    try:
        done = subprocess.run([exe, "-b", "deck.spice"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout,
                              env={"PATH": str(Path(exe).parent), "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice timed out after {timeout:g} s in {folder}") from exc
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}, see {log}")
    fault = FATAL.search(text)
    if fault:
        raise SimulationError(f"ngspice: {fault.group(0)}, see {log}")
    return text


def figures(text: str) -> dict[str, float]:
    """Every 'name = number' line; a name printed twice raises."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name in found:
            raise SimulationError(f"{name} printed twice")
        found[name] = float(match.group(2))
    return found


def need(found: dict[str, float], *names: str) -> list[float]:
    """The figures ``names``, in order; a missing one raises."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return [found[name] for name in names]
