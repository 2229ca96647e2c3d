"""Run Magic in batch mode on a script the library wrote."""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .kit import Kit


class MagicError(RuntimeError):
    pass


MAGIC_TIMEOUT_S = 300

# A Tcl error in a sourced script leaves Magic waiting at its prompt, so the
# body runs under catch and an error exits non-zero.
WRAPPER = """if {[catch {source body.tcl} message]} {
    puts "iroprim: magic script failed: $message"
    exit 3
}
quit -noprompt
"""


def load_gds_cell(gds: Path, cell: str) -> str:
    """Tcl that reads ``gds`` and loads ``cell``, failing when the file lacks it.

    Magic makes an empty cell for a name it does not know, so the check
    comes before the load.
    """
    gds = Path(gds).resolve()
    return (f"gds read {{{gds}}}\n"
            f"if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{\n"
            f"    error {{cell {cell} is not in {gds.name}}}\n"
            f"}}\n"
            f"load {{{cell}}}\n")


def run(script: str, workdir: Path, kit: Kit, gds_name: str | None = None,
        magic: str = "magic") -> Path:
    """Run ``script`` in ``workdir`` (emptied first).

    Returns the GDS named ``gds_name``, or ``workdir`` when none is asked
    for.  Raises MagicError naming the log when Magic is missing, fails,
    times out, or writes no GDS.
    """
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    (workdir / "body.tcl").write_text(script)
    (workdir / "run.tcl").write_text(WRAPPER)
    log_path = workdir / "magic.log"
    exe = shutil.which(magic)
    if exe is None:
        raise MagicError(f"magic not found on PATH ({magic})")
    env = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root))
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(
                [exe, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), "run.tcl"],
                cwd=workdir, stdin=subprocess.DEVNULL, stdout=log,
                stderr=subprocess.STDOUT, env=env, timeout=MAGIC_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise MagicError(f"magic timed out after {MAGIC_TIMEOUT_S} s, see {log_path}") from exc
    if done.returncode != 0:
        raise MagicError(f"magic exited with {done.returncode}, see {log_path}")
    if gds_name is None:
        return workdir
    gds = workdir / gds_name
    if not gds.is_file() or gds.stat().st_size == 0:
        raise MagicError(f"magic wrote no GDS {gds_name}, see {log_path}")
    return gds
