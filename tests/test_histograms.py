import json

import pytest

from kurowire import histograms
from kurowire.histograms import HistogramError


def write_report(path, items):
    path.write_text(json.dumps(dict(checks=dict(arcs=dict(items=items)))))
    return path


def item(name, table, ngspice):
    return dict(name=name, status="pass", table_ps=table, ngspice_ps=ngspice)


def test_signoff_error_against_the_furthest_run(tmp_path):
    report = write_report(tmp_path / "report.json", [
        item("sky130_fd_sc_hd__buf_2/tt_025C_1v80/delay/A-X/rise", 105.0, [101.0, 100.0]),
        item("sky130_fd_sc_hd__buf_2/tt_025C_1v80/slew/A-X/fall", 90.0, [100.0]),
        dict(name="sky130_fd_sc_hd__buf_2/tt_025C_1v80/leakage/A", status="pass")])
    assert histograms.signoff_errors(report) == [
        ("sky130_fd_sc_hd__buf_2", "tt_025C_1v80", pytest.approx(5.0)),
        ("sky130_fd_sc_hd__buf_2", "tt_025C_1v80", pytest.approx(-10.0))]


@pytest.mark.parametrize("errors", [[3.0, -7.0, 1.0], [-7.0, 1.0, 3.0]])
def test_worst_keeps_its_sign_in_either_order(errors):
    rows = [("sky130_fd_sc_hd__inv_4", "tt_025C_1v80", value) for value in errors]
    assert histograms.summarise(rows, "cell") == {"inv_4": dict(count=3, worst=-7.0, median=3.0)}


def test_grouped_by_corner():
    rows = [("a", "tt_025C_1v80", 1.0), ("b", "tt_150C_1v80", -2.0), ("b", "tt_025C_1v80", 4.0)]
    found = histograms.summarise(rows, "corner")
    assert found["tt_025C_1v80"] == dict(count=2, worst=4.0, median=2.5)
    assert found["tt_150C_1v80"]["worst"] == -2.0


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(HistogramError, match="missing"):
        histograms.signoff_errors(tmp_path / "report.json")
    (tmp_path / "no_arcs.json").write_text(json.dumps(dict(checks={})))
    with pytest.raises(HistogramError, match="no arcs items"):
        histograms.signoff_errors(tmp_path / "no_arcs.json")
    models = tmp_path / "models"
    models.mkdir()
    (models / "reference.tt_025C_1v80.csv").write_text("cell,arc,own_ps,kit_ps\nbuf_2,A-X,12.5,oops\n")
    with pytest.raises(HistogramError, match="row 2 has an unparsed value"):
        histograms.kit_errors(models)


def test_kit_error_against_hand_value(tmp_path):
    (tmp_path / "reference.ss_n40C_1v40.csv").write_text("cell,arc,own_ps,kit_ps\nbuf_2,A-X,90,100\nbuf_2,A-X,110,100\n")
    assert histograms.kit_errors(tmp_path) == [("buf_2", "ss_n40C_1v40", pytest.approx(-10.0)),
                                               ("buf_2", "ss_n40C_1v40", pytest.approx(10.0))]


def test_record_without_midpoints_fails(tmp_path):
    folder = tmp_path / "lib" / "rc" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "record.json").write_text(json.dumps(dict(corner="tt_025C_1v80", cells=[
        dict(cell="sky130_fd_sc_hd__buf_2", arcs=[dict(related_pin="A")])])))
    with pytest.raises(HistogramError, match="no midpoint errors"):
        histograms.midpoint_errors(tmp_path, "rc")


def test_matrix_lines_a_group():
    rows = [dict(configuration="sample_rc", source=source, by="corner", group="tt_150C_1v80", extrapolated="yes",
                 count=3, median=1.5, worst=-4.0) for source in histograms.SOURCES]
    rows.append(dict(configuration="sample_rc", source="kit", by="cell", group="buf_2", extrapolated="", count=2,
                     median=9.0, worst=12.0))
    lines = histograms.matrix(rows, "sample_rc").splitlines()
    assert lines[2] == "| buf_2 |  | none | 9.00, +12 | none |"
    assert lines[3] == "| tt_150C_1v80 | yes | 1.50, -4 | 1.50, -4 | 1.50, -4 |"
    assert histograms.matrix(rows, "sample_plain").count("\n") == 2


# KIT REFERENCE NOT APPLICABLE
@pytest.mark.parametrize("status, expected", [("n/a", True), ("pass", False), ("fail", False)])
def test_reference_not_applicable_only_when_signoff_says_so(tmp_path, status, expected):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(dict(checks=dict(reference=dict(status=status)))))
    assert histograms.reference_not_applicable(path) is expected


@pytest.mark.parametrize("text", [None, "{}", "not json"])
def test_reference_status_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(HistogramError, match="reference check"):
        histograms.reference_not_applicable(path)


# an empty source other than the kit's fails even where signoff found no kit table to compare
@pytest.mark.parametrize("empty", ["signoff", "midpoints"])
def test_empty_signoff_or_midpoints_fails_when_the_kit_reference_is_not_applicable(tmp_path, monkeypatch, empty):
    folder = tmp_path / "signoff" / "sample_rc"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(dict(checks=dict(reference=dict(status="n/a")))))
    found = [("sky130_fd_sc_hd__buf_2", "tt_025C_1v80", 1.0)]
    monkeypatch.setattr(histograms, "signoff_errors", lambda path: [] if empty == "signoff" else found)
    monkeypatch.setattr(histograms, "kit_errors", lambda models: found)
    monkeypatch.setattr(histograms, "midpoint_errors", lambda build, variant: [] if empty == "midpoints" else found)
    monkeypatch.setattr(histograms, "plot", lambda errors, key, title, path: path)
    with pytest.raises(HistogramError, match=f"no {empty} errors for sample_rc"):
        histograms.write(tmp_path, [("sample_rc", "rc")])
