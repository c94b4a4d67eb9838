import fcntl
import hashlib
import json
import os
import re
import resource
import subprocess
import threading
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent / "decks"
POINTS_CAP = 5000       # accepted time points in one transient
RETRY_WINDOW = 4.0      # a failed point is rerun once with this much longer window
SESSION_RESTARTS = 1
JOURNAL_END = "* end of point"

VALUE = re.compile(r"^\s*(kw_\w+?)__(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED = re.compile(r"(kw_\w+?)__(\w+)\b.*\bfailed", re.IGNORECASE)
_FATAL = re.compile(r"\b(fatal|Could not find|no such file|unknown subckt)", re.IGNORECASE)
_MEASURE_ERROR = re.compile(r"Error:\s*measure\s+(kw_\w+?)__(\w+)\b")


class SpiceError(RuntimeError):
    pass


class PointFailed(SpiceError):
    pass


@dataclass
class Point:
    tag: str
    params: dict
    stop: float
    tmax: float
    expects: tuple
    window_scale: float = 1.0
    values: dict = field(default_factory=dict)
    error: str = ""

    def widened(self):
        return Point(self.tag, dict(self.params), self.stop * RETRY_WINDOW, self.tmax * RETRY_WINDOW,
                     self.expects, self.window_scale * RETRY_WINDOW)

    def describe(self):
        return f"{self.tag} ({', '.join(f'{k}={v:.4g}' for k, v in self.params.items())})"

    def refusal(self, values):
        """Why a complete set of values cannot stand, or "" when it can."""
        return ""


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SpiceError(f"ngspice -v printed no version line: {result.stdout[:200]!r}")


# KIT MODE
_MODE_LINE = re.compile(r"^\s*set\s+ngbehavior\s*=\s*(\S+)\s*$", re.IGNORECASE)
_MODE_NOTE = re.compile(r"Note: (?:Compatibility modes selected: (.+?)|No compatibility mode selected)!?\s*$")


def kit_spinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's ngspice mode cannot be read")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "ngspice" / "spinit"


@lru_cache(maxsize=None)
def kit_mode():
    """The compatibility mode that the kit's spinit sets; every ngspice run of the project reads it first."""
    path = kit_spinit()
    if not path.is_file():
        raise SpiceError(f"{path} is missing, so the kit's ngspice mode cannot be read")
    modes = [match.group(1) for match in map(_MODE_LINE.match, path.read_text().splitlines()) if match]
    if len(modes) != 1:
        raise SpiceError(f"{path} sets ngbehavior {len(modes)} times; kurowire needs exactly one mode")
    return modes[0]


def spiceinit():
    return f"set ngbehavior={kit_mode()}\n"


def prepare_folder(folder):
    """Writes the kit's mode where ngspice reads it before any deck. A .spiceinit in the run folder is read
    instead of one in HOME, so neither HOME nor its absence changes a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())


def check_mode(text, where):
    """ngspice states its compatibility mode once as it reads a deck; a run in any other mode fails."""
    notes = [match for match in map(_MODE_NOTE.search, text.splitlines()) if match]
    if not notes:
        raise SpiceError(f"{where}: ngspice printed no compatibility mode, so the run is not known to be in "
                         f"the kit's mode {kit_mode()}")
    for note in notes:
        selected = "".join((note.group(1) or "").split())
        if selected != kit_mode():
            raise SpiceError(f"{where}: ngspice ran in mode {selected or 'none'!r}, not the kit's mode "
                             f"{kit_mode()} ({note.group(0).strip()!r})")


_environment = None


def environment():
    global _environment
    if _environment is None:
        _environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        _environment.filters["si"] = lambda value: f"{value:.6g}"
        _environment.filters["exact"] = lambda value: f"{value:.10g}"
    return _environment


def render(template, context, points):
    return environment().get_template(template).render(points=points, **context)


# CACHE
class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, deck_text, includes, model_path, commands=""):
        return self.point_key(self.deck_key(deck_text, includes, model_path), commands)

    @staticmethod
    def deck_key(deck_text, includes, model_path):
        """The deck as sourced, every included file outside the kit, the model path and the ngspice version."""
        digest = hashlib.sha256()
        digest.update(deck_text.encode())
        digest.update(str(model_path).encode())
        digest.update(ngspice_version().encode())
        digest.update(spiceinit().encode())
        for path in sorted(str(path) for path in includes):
            digest.update(path.encode())
            digest.update(Path(path).read_bytes())
        return digest.hexdigest()

    @staticmethod
    def point_key(deck_key, commands):
        return hashlib.sha256((deck_key + commands).encode()).hexdigest()

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self._path(key)
        if not path.is_file():
            return None
        try:
            return json.loads(path.read_text())
        except json.JSONDecodeError:
            return None

    def put(self, key, values):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(values, sort_keys=True))
        temporary.replace(path)


# LOG PARSING
def classify(point, values, failed, cap=None):
    cap = cap or POINTS_CAP
    if failed:
        point.values, point.error = {}, f"measure {', '.join(sorted(set(failed)))} failed"
    elif any(name not in values for name in point.expects):
        missing = [name for name in point.expects if name not in values]
        point.values, point.error = {}, f"no value for {', '.join(missing)}"
    elif values.get("npts", 0) > cap:
        point.values, point.error = {}, f"{int(values['npts'])} time points, over the cap of {cap}"
    elif point.refusal(values):
        point.values, point.error = {}, point.refusal(values)
    else:
        point.values, point.error = values, ""
    return point


def parse_log(text, points):
    found = {point.tag: {} for point in points}
    failed = {point.tag: [] for point in points}
    for point in points:
        point.values, point.error = {}, ""
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(2) in found:
            found[match.group(2)][match.group(1)[3:]] = float(match.group(3))
            continue
        for pattern in (FAILED, _MEASURE_ERROR):
            match = pattern.search(line)
            if match and match.group(2) in failed:
                failed[match.group(2)].append(match.group(1)[3:])
                break
    for point in points:
        classify(point, found[point.tag], failed[point.tag])
    return points


# RUNNER
def includes_outside_kit(context):
    """Included files outside the kit, whose contents key the cache; the kit is keyed by its model path."""
    root = os.environ.get("PDK_ROOT")
    kit = Path(root).resolve() if root else None
    return [path for path in context.get("includes", ())
            if kit is None or not Path(path).resolve().is_relative_to(kit)]


def run_ngspice(deck_path, log_path):
    prepare_folder(deck_path.parent)
    environment_vars = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=environment_vars,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    text = result.stdout + "\n" + result.stderr
    log_path.write_text(text)
    check_mode(text, deck_path)
    return result.returncode, text


def fatal_lines(text):
    """Lines by which ngspice says that it could not run the deck at all."""
    return [line for line in text.splitlines() if _FATAL.search(line)]


def simulate(template, context, points, folder, cache, name="deck"):
    """Runs the points that are not cached, in one batch, and fills point.values or point.error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = (folder / f"{name}.sp").resolve()
    # An exclusive lock beside the deck refuses a second worker on the same deck, in this process or
    # another, because each would read the other's log and cache its values under its own keys.
    with open(deck_path.with_suffix(".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise SpiceError(f"{deck_path} is being run by another worker; each worker needs a folder of its own") from None
        return _simulate(template, context, points, deck_path, cache)


def _simulate(template, context, points, deck_path, cache):
    folder, name = deck_path.parent, deck_path.stem
    includes = includes_outside_kit(context)
    keys = {}
    pending = []
    for point in points:
        single = render(template, context, [point])
        keys[point.tag] = cache.key(single, includes, context["model_lib"])
        stored = cache.get(keys[point.tag])
        if stored is not None:
            point.values = stored
            point.error = ""
        else:
            pending.append(point)
    if not pending:
        return points, 0

    deck_path.write_text(render(template, context, pending))
    code, text = run_ngspice(deck_path, folder / f"{name}.log")
    fatal = fatal_lines(text)
    if fatal:
        raise SpiceError(f"ngspice stopped on {deck_path}: {fatal[0].strip()}")
    parse_log(text, pending)
    if code != 0 and all(point.error for point in pending):
        raise SpiceError(f"ngspice exited {code} on {deck_path} and no point was measured; see {folder / (name + '.log')}")
    for point in pending:
        if not point.error:
            cache.put(keys[point.tag], point.values)
    return points, len(pending)


def simulate_with_retry(template, context, points, folder, cache, name="deck"):
    """A failed point is rerun once with a four times longer window, then fails by name."""
    points, count = simulate(template, context, points, folder, cache, name)
    failed = [point for point in points if point.error]
    if not failed:
        return points, count
    retried = [point.widened() for point in failed]
    retried, more = simulate(template, context, retried, folder, cache, name + "_retry")
    by_tag = {point.tag: point for point in retried}
    still = [point for point in retried if point.error]
    if still:
        detail = "; ".join(f"{point.describe()}: {point.error}" for point in still)
        raise PointFailed(f"{name}: after one rerun with a {RETRY_WINDOW:g} times longer window, {detail}")
    return [by_tag.get(point.tag, point) for point in points], count + more


# SESSIONS
class SessionError(SpiceError):
    pass


_PROMPT = re.compile(r"^ngspice \d+ -> ")
_INTERRUPTED = re.compile(r"simulation interrupted")
_TRAN_FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|tran simulation failed", re.IGNORECASE)
_ERROR = re.compile(r"\berror\b|\bfatal\b|could not find|unknown subckt|no such file", re.IGNORECASE)


def process_cpu(children=True):
    """User and system time of this process, and of its children that have been waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) if children else (resource.RUSAGE_SELF,):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def cpu_seconds(pid):
    """User and system time of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Session:
    """One ngspice process in pipe mode that sources a bench deck once and takes each point as commands.

    Every point sets each value it depends on, so no point relies on one before it and no reset is sent."""

    command = ("stdbuf", "-oL", "-eL", "ngspice", "-p")

    def __init__(self, deck_text, folder, cache, model_path, includes=(), saved=(), label="session", points_cap=None):
        self.deck_text = deck_text
        self.folder = Path(folder).resolve()
        self.cache = cache
        self.model_path = str(model_path)
        self.includes = list(includes)
        self.saved = list(saved)
        self.label = label
        self.points_cap = points_cap or POINTS_CAP
        self.process = None
        self.restarts = 0
        self.sequence = 0
        self.simulated = 0
        self.load_cpu = 0.0
        self.point_cpu = 0.0
        self._lock = None
        self._log = None
        self._journal_file = None
        self._deck_key = None

    # OPEN AND CLOSE
    def __enter__(self):
        self.open()
        return self

    def __exit__(self, *exc):
        self.close()

    def open(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        # An exclusive lock on the folder refuses a second worker in any process, because each would read
        # the other's output and cache its values under its own keys.
        self._lock = open(self.folder / "session.lock", "w")
        try:
            fcntl.flock(self._lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self._lock.close()
            self._lock = None
            raise SpiceError(f"{self.folder} is being run by another worker; each worker needs a folder of its own") from None
        (self.folder / "bench.sp").write_text(self.deck_text)
        self._log = open(self.folder / "session.log", "a")
        self._journal_file = open(self.folder / "points.cmd", "a")
        self._start()

    def _start(self):
        prepare_folder(self.folder)
        try:
            self.process = subprocess.Popen(self.command, cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError as error:
            raise SpiceError(f"{self.label}: cannot start {' '.join(self.command)}: {error}") from None
        setup = ["set num_threads=1", "source bench.sp"]
        if self.saved:
            setup.append("save " + " ".join(self.saved))
        # the cap on time points is a breakpoint that ngspice keeps until a reset, which is never sent
        setup.append(f"stop after {self.points_cap}")
        try:
            lines = self._exchange(setup)
        except SessionError as error:
            raise SessionError(f"{self.label}: the bench did not load: {error}") from None
        errors = [line for line in lines if _ERROR.search(line)]
        if errors:
            self._stop()
            raise SessionError(f"{self.label}: the bench did not load: {errors[0].strip()}")
        try:
            check_mode("\n".join(lines), self.label)
        except SpiceError:
            self._stop()
            raise
        self.load_cpu += self._cpu()

    def _stop(self):
        if self.process is None:
            return
        if self.process.poll() is None:
            # quit and end of input both end ngspice -p, so the wait needs no timer
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.process = None

    def close(self):
        self._stop()
        if self._log:
            self._log.close()
            self._log = None
        if self._journal_file:
            self._journal_file.close()
            self._journal_file = None
        if self._lock:
            self._lock.close()
            self._lock = None

    def _cpu(self):
        try:
            return cpu_seconds(self.process.pid)
        except (OSError, IndexError, ValueError):
            return 0.0

    # EXCHANGE
    def _exchange(self, commands):
        """Sends commands and a marker, and returns the lines printed up to the marker."""
        self.sequence += 1
        marker = f"kw_end_{self.sequence}"
        # ngspice echoes a prompt for every command, so a batch longer than the pipe would block both sides if
        # it were written before the output is read; a thread writes it while this one reads
        failed = []

        def write():
            try:
                self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError) as error:
                failed.append(error)

        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        lines = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            self._log.write(line + "\n")
            if line == marker:
                writer.join()
                return [line for line in lines if not _PROMPT.match(line)]
            lines.append(line)
        writer.join()
        if failed:
            raise SessionError("ngspice is not running")
        code = self.process.wait()
        raise SessionError(f"ngspice ended with exit code {code} before the marker")

    def _journal(self, commands):
        self._journal_file.write(commands.rstrip("\n") + f"\n{JOURNAL_END}\n")
        self._journal_file.flush()

    def send(self, commands):
        """Sends one point's commands outside the cache and returns its output and ngspice's CPU time."""
        before = self._cpu()
        lines = self._exchange(commands)
        return lines, self._cpu() - before

    def _restart(self, reason):
        self._stop()
        if self.restarts >= SESSION_RESTARTS:
            raise SpiceError(f"{self.label}: the ngspice session failed again after {self.restarts} restart: {reason}")
        self.restarts += 1
        self._start()

    # POINTS
    def key(self, commands):
        # the deck's part of every key is hashed once, with the included files read once a session
        if self._deck_key is None:
            self._deck_key = self.cache.deck_key(self.deck_text, self.includes, self.model_path)
        return self.cache.point_key(self._deck_key, commands)

    def run(self, template, context, points, where=""):
        """Fills point.values or point.error for each point; cached points are never sent."""
        sent = 0
        for point in points:
            commands = render(template, context, [point])
            key = self.key(commands)
            stored = self.cache.get(key)
            if stored is not None:
                point.values, point.error = stored, ""
                continue
            before = self._cpu()
            self._journal(commands)
            try:
                lines = self._exchange(commands.splitlines())
            except SessionError as error:
                self._restart(str(error))
                raise PointFailed(f"{self.label} {where}: point {point.describe()}: {error}; the session was restarted") from None
            self.point_cpu += self._cpu() - before
            sent += 1
            self.simulated += 1
            error = parse_point(lines, point, self.points_cap)
            if error:
                self._restart(error)
                raise PointFailed(f"{self.label} {where}: point {point.describe()}: {error}; the session was restarted")
            if not point.error:
                self.cache.put(key, point.values)
        return points, sent

    def run_with_retry(self, template, context, points, where=""):
        """A failed point is rerun once with a four times longer window, then fails by name."""
        points, count = self.run(template, context, points, where)
        failed = [point for point in points if point.error]
        if not failed:
            return points, count
        retried, more = self.run(template, context, [point.widened() for point in failed], where)
        still = [point for point in retried if point.error]
        if still:
            detail = "; ".join(f"{point.describe()}: {point.error}" for point in still)
            raise PointFailed(f"{self.label} {where}: after one rerun with a {RETRY_WINDOW:g} times longer window, {detail}")
        by_tag = {point.tag: point for point in retried}
        return [by_tag.get(point.tag, point) for point in points], count + more


def parse_point(lines, point, cap=None):
    """Reads one point's output into the point. Returns the text of a session fault, or "" when the output
    is the point's own: values, failed measures, a failed or capped transient."""
    cap = cap or POINTS_CAP
    values, failed = {}, []
    own_failure = ""
    unexplained = ""
    for line in lines:
        match = VALUE.match(line)
        if match:
            if match.group(2) != point.tag:
                return f"a value for another point in the output: {line.strip()!r}"
            values[match.group(1)[3:]] = float(match.group(3))
            continue
        match = FAILED.search(line) or _MEASURE_ERROR.search(line)
        if match and match.group(2) == point.tag:
            failed.append(match.group(1)[3:])
            continue
        if line.lstrip().startswith("kw_"):
            return f"unparsed line {line.strip()!r}"
        if _INTERRUPTED.search(line):
            own_failure = f"transient stopped at the cap of {cap} time points"
        elif _TRAN_FAILED.search(line):
            own_failure = f"transient failed: {line.strip()}"
        elif _ERROR.search(line) and not unexplained:
            unexplained = line.strip()
    classify(point, values, failed, cap)
    if own_failure:
        point.values, point.error = {}, own_failure
    elif unexplained and not point.error:
        return f"ngspice printed {unexplained!r}"
    return ""
