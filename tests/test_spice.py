import pytest

from kurowire import spice
from kurowire.spice import Cache, Point, PointFailed

EXPECTS = ("delay", "slew", "charge", "npts")
CONTEXT = {"model_lib": "models.lib", "includes": []}


def point(tag, stop=3e-9):
    return Point(tag, dict(tslew=100e-12, cload=10e-15, tstart=10e-12), stop, 5e-12, EXPECTS)


def good_lines(tag, npts=616):
    return [f"kw_delay__{tag}        =  1.228302e-10 targ=  2.161636e-10 trig=  9.333333e-11",
            f"kw_slew__{tag}         =  6.092665e-11 targ=  2.503530e-10 trig=  1.894263e-10",
            f"kw_charge__{tag}       =  -2.27485e-14 from=  0.00000e+00 to=  3.00000e-09",
            f"kw_npts__{tag} = {npts:e}"]


def failed_lines(tag):
    return [f" meas tran kw_delay__{tag} trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1 failed!",
            f"kw_slew__{tag}         =  6.092665e-11 targ=  2.503530e-10 trig=  1.894263e-10",
            f"kw_charge__{tag}       =  6.17045e-16 from=  0.00000e+00 to=  1.00000e-10",
            f"kw_npts__{tag} = 3.300000e+01",
            f"Error: measure  kw_delay__{tag}  trig(TARG) : out of interval"]


def listing(template, context, points):
    return "".join(f"{point.tag} {point.stop:.6g}\n" for point in points)


class FakeNgspice:
    def __init__(self, fail_once=(), over_cap=False):
        self.fail_once = set(fail_once)
        self.over_cap = over_cap
        self.decks = []

    def __call__(self, deck_path, log_path):
        rows = [line.split() for line in deck_path.read_text().splitlines()]
        self.decks.append({tag: float(stop) for tag, stop in rows})
        lines = []
        for tag, _ in rows:
            if tag in self.fail_once:
                self.fail_once.discard(tag)
                lines += failed_lines(tag)
            else:
                lines += good_lines(tag, spice.POINTS_CAP + 1 if self.over_cap else 616)
        return 0, "\n".join(lines) + "\n"


@pytest.fixture(autouse=True)
def offline(request, monkeypatch):
    if request.node.get_closest_marker("ngspice"):
        return
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-45 offline")
    monkeypatch.setattr(spice, "render", listing)


def cache_key(cache, tag):
    return cache.key(listing(None, CONTEXT, [point(tag)]), [], CONTEXT["model_lib"])


# LOG PARSING
def test_parse_log_reads_each_point(cases):
    points = spice.parse_log((cases / "ngspice_measures.log").read_text(), [point("p1"), point("p2")])
    assert [p.error for p in points] == ["", ""]
    assert points[0].values == {"delay": 1.228302e-10, "slew": 6.092665e-11, "charge": -2.27485e-14, "npts": 616.0}
    assert points[1].values["delay"] == 1.874410e-10
    assert points[1].values["npts"] == 702.0


@pytest.mark.parametrize("line", [
    " meas tran kw_delay__p2 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1 failed!",
    "Error: measure  kw_delay__p2  trig(TARG) : out of interval",
])
def test_either_failure_line_marks_point(line):
    text = "\n".join(good_lines("p1") + good_lines("p2") + [line])
    first, second = spice.parse_log(text, [point("p1"), point("p2")])
    assert first.error == ""
    assert "delay" in second.error


def test_missing_value_is_error():
    text = "\n".join(good_lines("p1")[:3])
    (only,) = spice.parse_log(text, [point("p1")])
    assert only.error == "no value for npts"


def test_failed_measure_is_error_and_not_cached(cases, tmp_path, monkeypatch):
    log = (cases / "ngspice_failed_measure.log").read_text()
    monkeypatch.setattr(spice, "run_ngspice", lambda deck_path, log_path: (0, log))
    cache = Cache(tmp_path / "cache")

    points, count = spice.simulate("playback.sp.j2", CONTEXT, [point("p1"), point("p2")], tmp_path / "run", cache)

    assert count == 2
    assert points[0].error == ""
    assert "delay" in points[1].error and "slew" in points[1].error
    assert cache.get(cache_key(cache, "p1")) == points[0].values
    assert cache.get(cache_key(cache, "p2")) is None
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 1


# POINT CAP AND RERUN
def test_point_over_cap_fails_by_name(tmp_path, monkeypatch):
    over, at_cap = spice.parse_log("\n".join(good_lines("p1", spice.POINTS_CAP + 1) + good_lines("p2", spice.POINTS_CAP)),
                                   [point("p1"), point("p2")])
    assert str(spice.POINTS_CAP) in over.error
    assert at_cap.error == ""

    runner = FakeNgspice(over_cap=True)
    monkeypatch.setattr(spice, "run_ngspice", runner)
    with pytest.raises(PointFailed, match="rerun with a 4 times longer window") as failure:
        spice.simulate_with_retry("playback.sp.j2", CONTEXT, [point("p1", stop=3e-9)], tmp_path / "run", Cache(tmp_path / "cache"))
    assert "p1" in str(failure.value)
    assert [deck["p1"] for deck in runner.decks] == pytest.approx([3e-9, 12e-9])


def test_one_failed_point_reruns_alone(tmp_path, monkeypatch):
    runner = FakeNgspice(fail_once={"p2"})
    monkeypatch.setattr(spice, "run_ngspice", runner)
    cache = Cache(tmp_path / "cache")
    points = [point("p1"), point("p2"), point("p3")]

    spice.simulate("playback.sp.j2", CONTEXT, points, tmp_path / "run", cache)
    assert [bool(p.error) for p in points] == [False, True, False]

    _, count = spice.simulate("playback.sp.j2", CONTEXT, points, tmp_path / "run", cache)
    assert [list(deck) for deck in runner.decks] == [["p1", "p2", "p3"], ["p2"]]
    assert count == 1
    assert points[0].values["delay"] == points[2].values["delay"] == 1.228302e-10


def test_rerun_point_clears_old_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_ngspice", FakeNgspice(fail_once={"p2"}))
    cache = Cache(tmp_path / "cache")
    points = [point("p1"), point("p2")]

    spice.simulate("playback.sp.j2", CONTEXT, points, tmp_path / "run", cache)
    spice.simulate("playback.sp.j2", CONTEXT, points, tmp_path / "run", cache)
    assert points[1].error == ""
    assert cache.get(cache_key(cache, "p2")) is not None


# CACHE KEY
def test_cache_key_changes_with_included_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A X\nR1 A X 100\n.ends\n")
    cache = Cache(tmp_path / "cache")
    before = cache.key("deck", [netlist], "models.lib")
    assert cache.key("deck", [netlist], "models.lib") == before

    netlist.write_text(".subckt cell A X\nR1 A X 101\n.ends\n")
    assert cache.key("deck", [netlist], "models.lib") != before


def test_kit_files_are_left_out_of_key(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    inside = tmp_path / "pdk" / "cell.spice"
    outside = tmp_path / "extracted" / "cell.spice"
    assert spice.includes_outside_kit({"includes": [str(inside), str(outside)]}) == [str(outside)]


def test_folder_beside_kit_root_is_keyed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    beside = tmp_path / "pdk_extracted" / "cell.spice"
    assert spice.includes_outside_kit({"includes": [str(beside)]}) == [str(beside)]


def test_includes_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlist = tmp_path / "cell.spice"
    assert spice.includes_outside_kit({"includes": [str(netlist)]}) == [str(netlist)]


# ONE WORKER A DECK
def test_second_worker_on_one_deck_is_refused(tmp_path):
    import fcntl

    with open(tmp_path / "deck.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(spice.SpiceError, match="another worker"):
            spice.simulate("playback.sp.j2", {}, [], tmp_path, Cache(tmp_path / "cache"))
    assert spice.simulate("playback.sp.j2", {}, [], tmp_path, Cache(tmp_path / "cache")) == ([], 0)
