import re
import subprocess
from pathlib import Path

import pytest

from kurowire import mapping
from kurowire.mapping import MappingError

ROOT = Path(__file__).resolve().parent.parent
RC = ROOT / "lib" / "rc" / "tt_025C_1v80" / "kurowire_rc__tt_025C_1v80.lib"
NAND = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_4"


@pytest.fixture(scope="module")
def two_class(cases):
    return cases / "nand_inv_rc.lib"


@pytest.fixture(scope="module")
def rc_mapping(tmp_path_factory):
    return mapping.map_liberty(RC, tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="module")
def techmap_mapping(tmp_path_factory, two_class):
    return mapping.map_liberty(two_class, tmp_path_factory.mktemp("two_class"))


def planted(source, folder):
    """A copy whose NAND says it is an AND."""
    text = Path(source).read_text()
    assert text.count('function : "(!(A&B))";') == 1
    copy = Path(folder) / "planted.lib"
    copy.write_text(text.replace('function : "(!(A&B))";', 'function : "(A&B)";'))
    return copy


# FUNCTION STRINGS
@pytest.mark.parametrize("text, truth", [
    ("(!(A&B))", (1, 1, 1, 0)),
    ("(A)", (0, 0, 1, 1)),
    ("A B", (0, 0, 0, 1)),
    ("A'+B", (1, 1, 0, 1)),
    ("A^B", (0, 1, 1, 0)),
    ("!A*!B", (1, 0, 0, 0)),
])
def test_function_string_truth_table(text, truth):
    assert tuple(mapping.evaluate(text, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)) == truth


def test_xor_binds_tighter_than_and():
    assert mapping.evaluate("A^B&C", {"A": 1, "B": 0, "C": 1}) == 1
    assert mapping.evaluate("A^B&C", {"A": 1, "B": 1, "C": 1}) == 0


@pytest.mark.parametrize("text", ["(A&B", "A&&B", "A#B", "A&C"])
def test_unreadable_function_string_fails(text):
    with pytest.raises(ValueError):
        mapping.evaluate(text, {"A": 0, "B": 1})


def test_rc_sample_has_three_classes_and_the_boost_sample_too():
    for path in (RC, ROOT / "lib" / "boost" / "tt_025C_0v40" / "kurowire_boost__tt_025C_0v40.lib"):
        classes = mapping.function_classes(mapping.read_functions(path))
        assert len(classes) == 3
        assert mapping.NAND2 in classes and mapping.INV in classes


def test_abc_copy_changes_only_the_template_of_each_table(tmp_path):
    original = RC.read_text().splitlines()
    copy = mapping.abc_copy(RC, tmp_path).read_text().splitlines()
    assert len(copy) == len(original)
    changed = [(old, new) for old, new in zip(original, copy) if old != new]
    assert changed
    for old, new in changed:
        assert old.replace('("kurowire_table")', "()") == new
    assert sum('lu_table_template ("kurowire_table")' in line for line in copy) == 1


# MAPPING
@pytest.mark.yosys
def test_rc_sample_maps_through_abc_and_is_proved(rc_mapping):
    assert rc_mapping.route == "abc"
    assert set(rc_mapping.cells) <= set(mapping.read_functions(RC))
    assert sum(rc_mapping.cells.values()) > 0
    text = rc_mapping.log.read_text()
    assert "Equivalence successfully proven!" in text
    assert "$_" not in rc_mapping.netlist.read_text()


@pytest.mark.yosys
def test_two_class_library_maps_through_techmap_and_is_proved(techmap_mapping, two_class):
    assert len(mapping.function_classes(mapping.read_functions(two_class))) == 2
    assert techmap_mapping.route == "techmap"
    assert set(techmap_mapping.cells) == {NAND, INV}
    assert "Equivalence successfully proven!" in techmap_mapping.log.read_text()


@pytest.mark.yosys
def test_abc_refuses_the_two_class_library(two_class, tmp_path):
    # ABC asserts on kurowire's table templates, so it reads the copy made for it
    copy = mapping.abc_copy(two_class, tmp_path)
    result = subprocess.run(["yosys-abc", "-c", f"read_lib {copy}"], capture_output=True, text=True, timeout=60)
    assert "Library with only 2 cell classes cannot be used" in result.stdout + result.stderr


def buffers_only(folder):
    """The rc sample with every cell but buf_2 taken out."""
    text = RC.read_text()
    kept, index = [], 0
    for match in re.finditer(r'\n\s*cell \("([^"]+)"\) \{', text):
        if match.start() < index:
            continue
        depth, end = 0, match.end() - 1
        for end in range(match.end() - 1, len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0:
                break
        kept.append(text[index:match.start()])
        if match.group(1) == "sky130_fd_sc_hd__buf_2":
            kept.append(text[match.start():end + 1])
        index = end + 1
    kept.append(text[index:])
    path = Path(folder) / "buffers_only.lib"
    path.write_text("".join(kept))
    return path


def test_buffers_only_library_cannot_implement_the_design(tmp_path):
    with pytest.raises(MappingError, match=r"cannot implement parity_mux.*1 function class.*buf_2"):
        mapping.map_liberty(buffers_only(tmp_path), tmp_path)


@pytest.mark.yosys
@pytest.mark.parametrize("which", ["techmap", "abc"])
def test_planted_wrong_function_fails_the_proof(which, techmap_mapping, rc_mapping, tmp_path):
    record = techmap_mapping if which == "techmap" else rc_mapping
    with pytest.raises(MappingError, match="unproven"):
        mapping.prove(record.netlist, planted(record.library, tmp_path), tmp_path / "prove")


@pytest.mark.yosys
@pytest.mark.parametrize("which", ["techmap", "abc"])
def test_mapped_netlist_is_proved_again_on_its_own(which, techmap_mapping, rc_mapping, tmp_path):
    record = techmap_mapping if which == "techmap" else rc_mapping
    assert mapping.prove(record.netlist, record.library, tmp_path).is_file()


def test_planted_and_leaves_the_two_class_library_without_a_nand(two_class, tmp_path):
    with pytest.raises(MappingError, match=r"cannot implement.*\(A&B\) \(sky130_fd_sc_hd__nand2_1\)"):
        mapping.map_liberty(planted(two_class, tmp_path), tmp_path / "map")


def test_garbled_liberty_fails(two_class, tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = two_class.read_text()
    garbled.write_text(text[:text.index('cell ("sky130_fd_sc_hd__inv_4")') + 40])
    with pytest.raises(MappingError, match="does not parse"):
        mapping.map_liberty(garbled, tmp_path / "map")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(MappingError, match="missing"):
        mapping.map_liberty(tmp_path / "no_such.lib", tmp_path / "map")


@pytest.mark.yosys
def test_map_all_names_every_failing_library(two_class, tmp_path):
    missing = tmp_path / "no_such.lib"
    buffers = buffers_only(tmp_path)
    with pytest.raises(MappingError) as caught:
        mapping.map_all([two_class, buffers, missing], tmp_path / "all")
    message = str(caught.value)
    assert "failed for 2 of 3 libraries" in message
    assert str(buffers) in message and str(missing) in message
    assert str(two_class) not in message
    assert (tmp_path / "all" / "nand_inv_rc" / "map.yosys.log").is_file()


@pytest.mark.yosys
def test_map_all_returns_a_record_for_each_library(two_class, tmp_path):
    records = mapping.map_all([two_class, two_class], tmp_path)
    assert [record.route for record in records] == ["techmap", "techmap"]
    assert records[0].log.parent != records[1].log.parent


# YOSYS RUNS
@pytest.mark.yosys
def test_unexplained_warning_fails(tmp_path):
    source = tmp_path / "implicit.v"
    source.write_text("module implicit (input a, output y);\n    assign n = a;\n    assign y = n;\nendmodule\n")
    with pytest.raises(MappingError, match="implicitly declared"):
        mapping.run_yosys([f"read_verilog {source}"], tmp_path, "implicit")


@pytest.mark.yosys
def test_yosys_error_fails(tmp_path):
    with pytest.raises(MappingError, match="exited 1"):
        mapping.run_yosys(["read_verilog no_such_file.v"], tmp_path, "missing")


def test_timeout_fails(monkeypatch, tmp_path):
    def slow(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], mapping.TIMEOUT, output=b"partial")

    monkeypatch.setattr(mapping.subprocess, "run", slow)
    with pytest.raises(MappingError, match="did not finish"):
        mapping.run_yosys(["stat"], tmp_path, "slow")
    assert (tmp_path / "slow.yosys.log").read_text() == "partial"


@pytest.mark.parametrize("term, given", [(None, "xterm"), ("dumb", "xterm"), ("screen", "screen")])
def test_yosys_gets_a_terminal_type(monkeypatch, tmp_path, term, given):
    seen = {}

    def record(*args, **kwargs):
        seen.update(kwargs["env"])
        return subprocess.CompletedProcess(args[0], 0, stdout="")

    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    monkeypatch.setattr(mapping.subprocess, "run", record)
    mapping.run_yosys(["stat"], tmp_path, "term")
    assert seen["TERM"] == given
    assert seen["TMPDIR"] == str((tmp_path / "tmp").resolve())


def test_yosys_not_on_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="not on PATH"):
        mapping.run_yosys(["stat"], tmp_path, "absent")
