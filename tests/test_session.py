import sys
from pathlib import Path

import pytest

from kurowire import characterize, corners, liberty, spice
from kurowire.characterize import Job, open_session
from kurowire.spice import Cache, Point, PointFailed, Session, SpiceError

FAKE = Path(__file__).resolve().parent / "cases" / "fake_ngspice.py"
CELL = "sky130_fd_sc_hd__buf_2"
EXPECTS = ("delay", "slew", "charge", "npts")
CONTEXT = dict(vdd=1.8, held=[], driven="vin_a", in_node="in_a", in_from=0.0, in_to=1.8, ramp_fraction=0.6,
               in_mid=0.9, out_mid=0.9, in_edge="rise", out_edge="rise", slew_from=0.36, slew_to=1.44)


def point(tag, slew=100e-12, load=10e-15, stop=3e-9):
    return Point(tag, dict(tslew=slew, cload=load, tstart=10e-12), stop, 5e-12, EXPECTS)


# FAKE NGSPICE
@pytest.fixture
def fake(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-45 fake")
    monkeypatch.setattr(Session, "command", (sys.executable, str(FAKE)))
    log = tmp_path / "commands.txt"
    monkeypatch.setenv("FAKE_NGSPICE_LOG", str(log))

    def make(mode=""):
        monkeypatch.setenv("FAKE_NGSPICE", mode)
        session = Session("* bench\n.end\n", tmp_path / "session", Cache(tmp_path / "cache"), "models.lib",
                          label="buf_2 rc tt 25 C")
        session.open()
        return session

    make.log = log
    yield make


def sent_transients(log):
    return sum(1 for line in log.read_text().splitlines() if line.startswith("tran"))


def test_session_reads_each_point_to_its_marker(fake):
    session = fake()
    points, sent = session.run("arc.cmd.j2", CONTEXT, [point("p1"), point("p2", load=20e-15)], "tt_025C_1v80")
    session.close()
    assert sent == 2
    assert [p.error for p in points] == ["", ""]
    assert points[1].values == {"delay": 1e-10, "slew": 1e-10, "charge": 1e-10, "npts": 200.0}


def test_batch_longer_than_the_pipe_is_read_while_it_is_written(fake):
    # an H-tree sample sends about 1,500 measures; 20,000 commands echo about 1 MB, far over a pipe's 64 kB
    session = fake()
    lines, _ = session.send([f"echo line {k}" for k in range(20000)])
    session.close()
    assert sum(1 for line in lines if line.startswith("line ")) == 20000


def test_cached_point_is_never_sent(fake):
    session = fake()
    session.run("arc.cmd.j2", CONTEXT, [point("p1")])
    again = point("p1")
    _, sent = session.run("arc.cmd.j2", CONTEXT, [again, point("p2", load=20e-15)])
    session.close()
    assert sent == 1
    assert again.values["delay"] == 1e-10
    assert sent_transients(fake.log) == 2


def test_cache_key_holds_the_point_commands(fake, tmp_path):
    session = fake()
    first = session.key(spice.render("arc.cmd.j2", CONTEXT, [point("p1")]))
    moved = session.key(spice.render("arc.cmd.j2", dict(CONTEXT, vdd=0.6), [point("p1")]))
    session.close()
    other = Session("* another bench\n.end\n", tmp_path / "other", Cache(tmp_path / "cache"), "models.lib")
    assert len({first, moved, other.key(spice.render("arc.cmd.j2", CONTEXT, [point("p1")]))}) == 3


@pytest.mark.parametrize("mode, message", [
    ("garbled", "unparsed line"),
    ("other_tag", "a value for another point"),
    ("odd_error", "something unexpected"),
])
def test_garbled_session_output_fails(fake, mode, message):
    session = fake(mode)
    with pytest.raises(PointFailed, match=message) as failure:
        session.run("arc.cmd.j2", CONTEXT, [point("p1")], "tt_025C_1v80 A->X rise")
    session.close()
    assert "buf_2 rc tt 25 C tt_025C_1v80 A->X rise" in str(failure.value)
    assert "p1 (tslew=1e-10" in str(failure.value)


def test_interrupted_transient_fails_like_a_failed_measure(fake):
    session = fake("interrupted")
    (only,), _ = session.run("arc.cmd.j2", CONTEXT, [point("p1")])
    with pytest.raises(PointFailed, match="4 times longer window.*cap of"):
        session.run_with_retry("arc.cmd.j2", CONTEXT, [point("p2")])
    session.close()
    assert "cap of" in only.error
    assert only.values == {}
    assert sent_transients(fake.log) == 3


def test_session_that_dies_is_restarted_once(fake):
    session = fake("die_once")
    session.run("arc.cmd.j2", CONTEXT, [point("p1")])
    with pytest.raises(PointFailed, match="p2 .*exit code 3.*restarted"):
        session.run("arc.cmd.j2", CONTEXT, [point("p2")])
    (after,), _ = session.run("arc.cmd.j2", CONTEXT, [point("p3")])
    session.close()
    assert after.error == "" and session.restarts == 1


def test_session_that_dies_twice_fails(fake):
    session = fake("die")
    with pytest.raises(PointFailed):
        session.run("arc.cmd.j2", CONTEXT, [point("p1")])
    with pytest.raises(SpiceError, match="failed again after 1 restart"):
        session.run("arc.cmd.j2", CONTEXT, [point("p2")])
    session.close()


def test_bench_that_does_not_load_fails(fake):
    with pytest.raises(SpiceError, match="did not load.*unknown subckt"):
        fake("bad_deck")


def test_second_worker_on_one_session_folder_is_refused(fake, tmp_path):
    session = fake()
    second = Session("* bench\n.end\n", tmp_path / "session", Cache(tmp_path / "cache"), "models.lib")
    with pytest.raises(SpiceError, match="another worker"):
        second.open()
    session.close()


# REAL NGSPICE
@pytest.fixture(scope="module")
def header(kit):
    return liberty.read_header(kit.shipped_liberty("tt_025C_1v80"))


def session_at(kit, folder, temp=25.0, cache=None):
    return open_session(CELL, "plain", kit.cell_spice, kit, "tt", temp, folder, cache or Cache(folder / "cache"))


def arc_point(job, tag, slew=100e-12, load=10e-15, window=3e-9, edge="rise"):
    found = point(tag, slew, load, window)
    found.tmax = window / 400
    job.session.run("arc.cmd.j2", job.context("A", edge), [found], job.where())
    return found


@pytest.mark.ngspice
def test_session_moved_in_supply_matches_session_opened_there(kit, header, tmp_path):
    low = corners.parse("tt_025C_0v60")
    with session_at(kit, tmp_path / "moved") as session:
        arc_point(Job(CELL, "plain", corners.parse("tt_025C_1v80"), kit.cell_spice, kit, header, session), "p1")
        moved = arc_point(Job(CELL, "plain", low, kit.cell_spice, kit, header, session), "p1", window=2e-6)
    with session_at(kit, tmp_path / "fresh") as session:
        fresh = arc_point(Job(CELL, "plain", low, kit.cell_spice, kit, header, session), "p1", window=2e-6)
    assert moved.error == fresh.error == ""
    for name in ("delay", "slew", "charge"):
        assert moved.values[name] == pytest.approx(fresh.values[name], rel=1e-6, abs=0)
    assert moved.values["delay"] > 20 * 100e-12


@pytest.mark.ngspice
def test_point_after_a_failed_one_is_unaffected(kit, header, tmp_path):
    with session_at(kit, tmp_path / "session") as session:
        job = Job(CELL, "plain", corners.parse("tt_025C_1v80"), kit.cell_spice, kit, header, session)
        before = arc_point(job, "p1")
        failed = arc_point(job, "p2", window=20e-12)
        after = arc_point(job, "p3")
    assert "failed" in failed.error
    assert before.error == after.error == ""
    assert after.values == before.values


@pytest.mark.ngspice
def test_session_and_batch_deck_agree_to_the_printed_digits(kit, header, tmp_path):
    corner = corners.parse("tt_025C_1v80")
    with session_at(kit, tmp_path / "session") as session:
        job = Job(CELL, "plain", corner, kit.cell_spice, kit, header, session)
        points = [arc_point(job, f"p{n}", slew, load, edge=edge)
                  for n, (slew, load, edge) in enumerate([(50e-12, 5e-15, "rise"), (300e-12, 40e-15, "fall")])]
        context = characterize.bench_context(CELL, "plain", kit.cell_spice, kit, "tt", 25.0)
        commands = "".join(spice.render("arc.cmd.j2", job.context("A", edge), [p])
                           for p, edge in zip(points, ("rise", "fall")))
    batch = [Point(p.tag, dict(p.params), p.stop, p.tmax, EXPECTS) for p in points]
    deck = tmp_path / "batch" / "batch.sp"
    deck.parent.mkdir()
    deck.write_text(spice.render("bench.sp.j2", dict(context, control=commands), []))
    code, text = spice.run_ngspice(deck, deck.with_suffix(".log"))
    spice.parse_log(text, batch)
    assert code == 0
    for session_point, batch_point in zip(points, batch):
        assert batch_point.error == ""
        assert session_point.values == batch_point.values


@pytest.mark.ngspice
def test_point_over_the_cap_is_stopped_by_ngspice(kit, header, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POINTS_CAP", 50)
    with session_at(kit, tmp_path / "session") as session:
        job = Job(CELL, "plain", corners.parse("tt_025C_1v80"), kit.cell_spice, kit, header, session)
        capped = arc_point(job, "p1")
        again = arc_point(job, "p2", load=20e-15)
    assert "cap of 50 time points" in capped.error
    assert "cap of 50 time points" in again.error


@pytest.mark.ngspice
def test_killed_session_names_cell_corner_and_point(kit, header, tmp_path):
    with session_at(kit, tmp_path / "session") as session:
        job = Job(CELL, "plain", corners.parse("tt_025C_1v80"), kit.cell_spice, kit, header, session)
        session.process.kill()
        session.process.wait()
        with pytest.raises(PointFailed) as failure:
            arc_point(job, "p1")
        after = arc_point(job, "p2")
    message = str(failure.value)
    assert "buf_2 plain tt 25 C" in message and "tt_025C_1v80" in message and "p1 (tslew=1e-10" in message
    assert after.error == ""


# In a running session a new temperature and a reset leave the devices at the temperature the deck was
# sourced at, so temperature needs a session of its own. This holds for the installed ngspice.
@pytest.mark.ngspice
def test_temperature_needs_a_new_session(kit, header, tmp_path):
    corner = corners.parse("tt_025C_1v80")
    with session_at(kit, tmp_path / "warm") as session:
        job = Job(CELL, "plain", corner, kit.cell_spice, kit, header, session)
        at_25 = arc_point(job, "p1")
        session._exchange(["option temp=125", "reset"])
        after_reset = arc_point(job, "p2")
    with session_at(kit, tmp_path / "hot", temp=125.0) as session:
        at_125 = arc_point(Job(CELL, "plain", corner, kit.cell_spice, kit, header, session), "p1")
    assert after_reset.values["delay"] == at_25.values["delay"]
    assert abs(at_125.values["delay"] / at_25.values["delay"] - 1) > 0.01
