"""make sim, the plain-ngspice fallback (the architecture, sections 4 and 5):
the rf bench at tt 27 C on the schematic, against sign-off's sim of the same
bench; and its refusals."""

import re
import subprocess

import pytest

from iroprim.sim import bench, corners, plain

# sign-off prints five significant figures
TOLERANCE = {"av_min_db": 0.01, "s11_max_db": 0.01, "av_min_db_wide": 0.01,
             "s11_max_db_wide": 0.01, "nf_max_db": 0.01, "nf_max_db_wide": 0.01}
RELATIVE = {"idd_ma": 1e-3, "ipd_ua": 1e-3}


def signoff_line(text: str, bench_name: str, corner: str) -> dict[str, float]:
    """The figures of sign-off's line 'BENCH CORNER: name=value, ...'."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench_name} {corner}: ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines for {bench_name} at {corner} in sign-off's output")
    found = {}
    for pair in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", pair)
        if not match:
            raise ValueError(f"unparsed figure {pair!r}")
        found[match.group(1)] = float(match.group(2))
    return found


def test_the_signoff_line_reader():
    text = "rf tt_27: av_min_db=17.2, ipd_ua=0.0041798\nrow s11, met\n"
    assert signoff_line(text, "rf", "tt_27") == {"av_min_db": 17.2, "ipd_ua": 0.0041798}
    with pytest.raises(ValueError, match="0 lines"):
        signoff_line(text, "rf", "ss_27")
    with pytest.raises(ValueError, match="unparsed"):
        signoff_line("rf tt_27: av_min_db=17.2x\n", "rf", "tt_27")


def test_rf_in_plain_ngspice_against_signoff(root, tmp_path):
    fallback = plain.run("rf", "tt_27", root / plain.SCHEMATIC, tmp_path / "plain", root)
    done = subprocess.run(["signoff", "sim", "signoff/lna.toml", "rf", "--corner", "tt_27",
                           "--schematic", "--samples", "0", "--out", str(tmp_path / "signoff")],
                          cwd=root, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    reference = signoff_line(done.stdout, "rf", "tt_27")
    assert set(reference) == set(fallback)
    for figure, value in reference.items():
        if figure in TOLERANCE:
            assert fallback[figure] == pytest.approx(value, abs=TOLERANCE[figure]), figure
        else:
            assert fallback[figure] == pytest.approx(value, rel=RELATIVE[figure]), figure


def test_an_unknown_bench_or_corner_is_refused(root, tmp_path):
    with pytest.raises(bench.BenchError, match="no bench"):
        plain.run("dc", "tt_27", root / plain.SCHEMATIC, tmp_path, root)
    with pytest.raises(corners.CornerError, match="no corner"):
        plain.run("rf", "nokit_27", root / plain.SCHEMATIC, tmp_path, root)


def test_a_missing_netlist_fails_on_the_command_line(tmp_path, capsys):
    assert plain.main(["ac", "tt_27", "--netlist", str(tmp_path / "none.spice"),
                     "--out", str(tmp_path)]) == 1
    assert "no " in capsys.readouterr().err
