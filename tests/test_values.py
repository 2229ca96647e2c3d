"""iroprim.sim.values: sign-off's values.csv by row and where."""

import pytest

from iroprim.sim import values
from iroprim.sim.values import ValuesError

HEADER = "row,where,value,unit,netlist\n"


def test_rows_by_where(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain,tt_27,16.25,dB,layout\ngain,tt_27 sample 3,16.1,dB,layout\n"
                    "wake,ss_m20 short_sleep_ns=5.0,372,ns,layout\n\n")
    assert values.read(path) == {"gain": {"tt_27": 16.25, "tt_27 sample 3": 16.1},
                                 "wake": {"ss_m20 short_sleep_ns=5.0": 372.0}}


@pytest.mark.parametrize("text, words", [
    (None, "no such file"), ("", "header"), ("row,where,value\n", "header"),
    (HEADER + "gain,tt_27,16x,dB,layout\n", "line 2: '16x' is not a number"),
    (HEADER + "gain,tt_27,inf,dB,layout\n", "not finite"),
    (HEADER + "gain,tt_27,16\n", "line 2: 3 fields"),
    (HEADER + "gain,tt_27,16,dB,layout\ngain,tt_27,15,dB,layout\n", "line 3: row gain at tt_27 twice"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValuesError, match=words):
        values.read(path)
