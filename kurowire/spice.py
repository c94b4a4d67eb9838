import hashlib
import json
import os
import re
import fcntl
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parent.parent / "decks"
POINTS_CAP = 5000       # accepted time points in one transient
RETRY_WINDOW = 4.0      # a failed point is rerun once with this much longer window

_VALUE = re.compile(r"^\s*(kw_\w+?)__(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
_FAILED = re.compile(r"(kw_\w+?)__(\w+)\b.*\bfailed", re.IGNORECASE)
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


_environment = None


def environment():
    global _environment
    if _environment is None:
        _environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        _environment.filters["si"] = lambda value: f"{value:.6g}"
    return _environment


def render(template, context, points):
    return environment().get_template(template).render(points=points, **context)


# CACHE
class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, deck_text, includes, model_path):
        digest = hashlib.sha256()
        digest.update(deck_text.encode())
        digest.update(str(model_path).encode())
        digest.update(ngspice_version().encode())
        for path in sorted(str(path) for path in includes):
            digest.update(path.encode())
            digest.update(Path(path).read_bytes())
        return digest.hexdigest()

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
def parse_log(text, points):
    found = {point.tag: {} for point in points}
    failed = {point.tag: [] for point in points}
    for point in points:
        point.values, point.error = {}, ""
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match.group(2) in found:
            found[match.group(2)][match.group(1)[3:]] = float(match.group(3))
            continue
        for pattern in (_FAILED, _MEASURE_ERROR):
            match = pattern.search(line)
            if match and match.group(2) in failed:
                failed[match.group(2)].append(match.group(1)[3:])
                break
    for point in points:
        values = found[point.tag]
        if failed[point.tag]:
            point.error = f"measure {', '.join(sorted(set(failed[point.tag])))} failed"
        elif any(name not in values for name in point.expects):
            missing = [name for name in point.expects if name not in values]
            point.error = f"no value for {', '.join(missing)}"
        elif values.get("npts", 0) > POINTS_CAP:
            point.error = f"{int(values['npts'])} time points, over the cap of {POINTS_CAP}"
        else:
            point.values = values
    return points


# RUNNER
def _includes(context):
    """Included files outside the kit, whose contents key the cache; the kit is keyed by its model path."""
    root = os.environ.get("PDK_ROOT")
    kit = Path(root).resolve() if root else None
    return [path for path in context.get("includes", ())
            if kit is None or not Path(path).resolve().is_relative_to(kit)]


def run_ngspice(deck_path, log_path):
    environment_vars = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=environment_vars,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log_path.write_text(result.stdout + "\n" + result.stderr)
    return result.returncode, result.stdout + "\n" + result.stderr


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
    includes = _includes(context)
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
    fatal = [line for line in text.splitlines() if re.search(r"\b(fatal|Could not find|no such file|unknown subckt)", line, re.I)]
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
        detail = "; ".join(f"{point.tag} ({', '.join(f'{k}={v:.4g}' for k, v in point.params.items())}): {point.error}"
                           for point in still)
        raise PointFailed(f"{name}: after one rerun with a {RETRY_WINDOW:g} times longer window, {detail}")
    return [by_tag.get(point.tag, point) for point in points], count + more
