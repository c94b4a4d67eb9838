import json

import pytest

from kurowire import report
from kurowire.corners import CornerError


@pytest.mark.parametrize("name, flag", [("tt_150C_1v80", "yes"), ("tt_125C_1v80", "no"), ("tt_n40C_0v50", "no")])
def test_extrapolated_column_from_temperature(name, flag):
    assert report.extrapolated(name) == flag


def test_garbled_corner_fails():
    with pytest.raises(CornerError):
        report.extrapolated("tt_150_1v80")


def test_summary_rows_carry_the_flag(tmp_path):
    folder = tmp_path / "lib" / "rc" / "tt_150C_1v80"
    folder.mkdir(parents=True)
    arc = dict(related_pin="A", out_edge="rise", slews=8, loads=8, transients=117, worst_midpoint_pct=1.0,
               worst_bound_ratio=0.2)
    (folder / "record.json").write_text(json.dumps(dict(variant="rc", corner="tt_150C_1v80",
                                                        cells=[dict(cell="sky130_fd_sc_hd__buf_2", arcs=[arc])])))
    rows = [line for line in report.summary(tmp_path).splitlines() if "tt_150C_1v80" in line]
    assert rows == ["| rc | tt_150C_1v80 | yes | buf_2 | A rise | 8 x 8 | 117 | 1.00 | 0.20 |"]
