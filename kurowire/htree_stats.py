import csv
import itertools
import math
import re
from pathlib import Path

import numpy as np

COLUMNS = ("tree", "sample", "seed", "reruns", "sink", "rise_s", "fall_s")
TREES = ("boost", "conv", "clkbuf")
EDGES = ("rise", "fall")
RATIOS = (("conv", "boost"), ("clkbuf", "boost"))
RERUNS = 2                   # a sample reruns with doubled edge times at most this often, then fails
SWING_SHARE = 0.98
FIGURES = ("delay_mean", "delay_sigma", "pair_sigma", "skew_mean", "skew_sigma", "skew_bound", "skew_largest")
PAPER = dict(source="the capacitive boosting paper, section 3",
             delay_mean=dict(conv=251e-9, boost=51e-9),
             delay_sigma=dict(conv=30.7e-9, boost=5.1e-9),
             skew_ratio=9.0)
_SINK = re.compile(r"s[0-3]{1,4}")


class HtreeStatsError(RuntimeError):
    pass


class NoCrossing(HtreeStatsError):
    pass


def _listed(names, most=8):
    names = list(names)
    shown = ", ".join(str(name) for name in names[:most])
    return shown + (f" and {len(names) - most} more" if len(names) > most else "")


# SINKS
def sink_names(levels):
    if levels not in (1, 2, 3, 4):
        raise HtreeStatsError(f"a tree has 1 to 4 levels, not {levels!r}")
    return ["s" + "".join(digits) for digits in itertools.product("0123", repeat=levels)]


def shares_only_root(first, second):
    """Two sinks share only the root driver when the first digits of their paths differ."""
    for name in (first, second):
        if not isinstance(name, str) or not _SINK.fullmatch(name):
            raise HtreeStatsError(f"{name!r} is not a sink name")
    return first[1] != second[1]


def root_pairs(sinks):
    """Every pair of sinks that shares only the root, once, as (a, b) with a before b by name."""
    ordered = sorted(sinks)
    return [(first, second) for index, first in enumerate(ordered) for second in ordered[index + 1:]
            if shares_only_root(first, second)]


# SAMPLE CSV
def _row(fields, where):
    if len(fields) != len(COLUMNS):
        raise HtreeStatsError(f"{where}: {len(fields)} fields for the {len(COLUMNS)} columns")
    tree, sample, seed, reruns, sink, rise, fall = (field.strip() for field in fields)
    if tree not in TREES:
        raise HtreeStatsError(f"{where}: unknown tree {tree!r}; trees: {', '.join(TREES)}")
    if not _SINK.fullmatch(sink):
        raise HtreeStatsError(f"{where}: {sink!r} is not a sink name")
    row = dict(tree=tree, sink=sink)
    for name, text in (("sample", sample), ("seed", seed), ("reruns", reruns)):
        try:
            row[name] = int(text)
        except ValueError:
            raise HtreeStatsError(f"{where}: {name} {text!r} is not an integer") from None
    if row["sample"] < 0:
        raise HtreeStatsError(f"{where}: sample index {row['sample']} is negative")
    if not 0 <= row["reruns"] <= RERUNS:
        raise HtreeStatsError(f"{where}: {row['reruns']} reruns, outside 0 to {RERUNS}")
    for name, text in (("rise_s", rise), ("fall_s", fall)):
        try:
            value = float(text)
        except ValueError:
            raise HtreeStatsError(f"{where}: {name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise HtreeStatsError(f"{where}: {name} is {text}, not a finite delay")
        if value <= 0:
            raise HtreeStatsError(f"{where}: {name} {text} is not a positive delay")
        row[name] = value
    return {column: row[column] for column in COLUMNS}


def _check(rows, places, source):
    """Rows against each other: one row a (tree, sample, sink), one seed and rerun count a sample, one base
    seed a tree, and every sample of a tree holding every sink of a whole tree."""
    seen, samples, bases, sinks = {}, {}, {}, {}
    for row, where in zip(rows, places):
        key = (row["tree"], row["sample"], row["sink"])
        if key in seen:
            raise HtreeStatsError(f"{where}: {row['tree']} sample {row['sample']} sink {row['sink']} again, "
                                  f"first at {seen[key]}")
        seen[key] = where

        sample = (row["tree"], row["sample"])
        first = samples.setdefault(sample, dict(seed=row["seed"], reruns=row["reruns"], where=where, sinks=set()))
        for name in ("seed", "reruns"):
            if row[name] != first[name]:
                raise HtreeStatsError(f"{where}: {row['tree']} sample {row['sample']} has {name} {row[name]}, "
                                      f"{first[name]} at {first['where']}")
        first["sinks"].add(row["sink"])

        base = row["seed"] - row["sample"]
        known = bases.setdefault(row["tree"], (base, where))
        if base != known[0]:
            raise HtreeStatsError(f"{where}: {row['tree']} seed {row['seed']} of sample {row['sample']} gives base "
                                  f"seed {base}, {known[0]} at {known[1]}")
        sinks.setdefault(row["tree"], set()).add(row["sink"])

    for (tree, sample), first in sorted(samples.items()):
        lacking = sorted(sinks[tree] - first["sinks"])
        if lacking:
            raise HtreeStatsError(f"{first['where']}: {tree} sample {sample} lacks sink {_listed(lacking)} of the "
                                  f"other samples")
    for tree, names in sorted(sinks.items()):
        lengths = sorted({len(name) - 1 for name in names})
        if len(lengths) > 1:
            raise HtreeStatsError(f"{source}: {tree} sinks have paths of {_listed(lengths)} digits")
        lacking = sorted(set(sink_names(lengths[0])) - names)
        if lacking:
            raise HtreeStatsError(f"{source}: every {tree} sample lacks sink {_listed(lacking)} of a "
                                  f"{lengths[0]}-level tree")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise HtreeStatsError(f"{path}: no such sample file")
    rows, places = [], []
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None:
                raise HtreeStatsError(f"{path} line 1: empty file, no header")
            if tuple(name.strip() for name in header) != COLUMNS:
                raise HtreeStatsError(f"{path} line 1: header {','.join(header)}, expected {','.join(COLUMNS)}")
            for fields in reader:
                where = f"{path} line {reader.line_num}"
                if not fields:
                    raise HtreeStatsError(f"{where}: empty line")
                rows.append(_row(fields, where))
                places.append(where)
    except (UnicodeDecodeError, csv.Error) as error:
        raise HtreeStatsError(f"{path}: unreadable as CSV ({error})") from None
    if not rows:
        raise HtreeStatsError(f"{path}: a header and no samples")
    _check(rows, places, path)
    return rows, places


def read_samples(path):
    """The rows of a sample CSV as dicts of COLUMNS, sample, seed and reruns as int and delays in seconds."""
    return _read(path)[0]


def _order(row):
    return row["tree"], row["sample"], row["sink"]


def write_samples(path, rows):
    """Checks the rows as read_samples would and writes them sorted by tree, sample and sink."""
    path = Path(path)
    checked, places = [], []
    for index, row in enumerate(rows):
        where = f"{path}, row {index + 1} given"
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            raise HtreeStatsError(f"{where}: the row lacks {', '.join(missing)}")
        checked.append(_row([str(row[column]) for column in COLUMNS], where))
        places.append(where)
    if not checked:
        raise HtreeStatsError(f"{path}: no samples to write")
    _check(checked, places, path)

    # Written beside and renamed, so an interrupted slice leaves no partial CSV under the real name.
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in sorted(checked, key=_order):
            writer.writerow([row["tree"], row["sample"], row["seed"], row["reruns"], row["sink"],
                             repr(row["rise_s"]), repr(row["fall_s"])])
    partial.replace(path)
    return path


def _ranges(numbers):
    found = []
    for _, group in itertools.groupby(enumerate(sorted(numbers)), key=lambda pair: pair[1] - pair[0]):
        values = [value for _, value in group]
        found.append(str(values[0]) if len(values) == 1 else f"{values[0]} to {values[-1]}")
    return ", ".join(found)


def merge(paths, out):
    """Joins slice CSVs into out. No (tree, sample) may be in two slices, and each tree's samples must run
    without a gap."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise HtreeStatsError("no slices to merge")
    named = [path.resolve() for path in paths]
    twice = sorted({str(path) for path in paths if named.count(path.resolve()) > 1})
    if twice:
        raise HtreeStatsError(f"slice {_listed(twice)} listed twice")

    rows, places, owners = [], [], {}
    for path in paths:
        slice_rows, slice_places = _read(path)
        for row, where in zip(slice_rows, slice_places):
            key = (row["tree"], row["sample"])
            owner = owners.setdefault(key, path)
            if owner != path:
                raise HtreeStatsError(f"{where}: {row['tree']} sample {row['sample']} is also in {owner}; slices "
                                      f"may not overlap")
        rows += slice_rows
        places += slice_places
    _check(rows, places, f"slices {_listed(str(path) for path in paths)}")

    for tree in sorted({row["tree"] for row in rows}):
        samples = {row["sample"] for row in rows if row["tree"] == tree}
        gaps = set(range(min(samples), max(samples) + 1)) - samples
        if gaps:
            raise HtreeStatsError(f"slices {_listed(str(path) for path in paths)}: {tree} lacks samples "
                                  f"{_ranges(gaps)}")
    return write_samples(out, rows)


def arrivals(rows):
    """{tree: {edge: {sample: {sink: delay}}}} of checked rows."""
    found = {}
    for row in rows:
        for edge in EDGES:
            by_sample = found.setdefault(row["tree"], {}).setdefault(edge, {})
            by_sample.setdefault(row["sample"], {})[row["sink"]] = row[f"{edge}_s"]
    return found


# STATISTICS
def sigma(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2:
        raise HtreeStatsError(f"a sigma needs two values or more, not {values.size}")
    # Deviations from the first value keep a constant at exactly zero, and keep the digits of a spread that is
    # small beside the delays themselves.
    return float(np.std(values - values[0], ddof=1))


def _table(arrivals):
    """Samples and sinks by name, and the delays as an array of samples by sinks."""
    if not arrivals:
        raise HtreeStatsError("no samples")
    samples = sorted(arrivals)
    sinks = sorted(arrivals[samples[0]])
    for sample in samples:
        if set(arrivals[sample]) != set(sinks):
            odd = sorted(set(arrivals[sample]) ^ set(sinks))
            raise HtreeStatsError(f"sample {sample} and sample {samples[0]} differ in sink {_listed(odd)}")
    table = np.array([[arrivals[sample][sink] for sink in sinks] for sample in samples], dtype=float)
    if not np.all(np.isfinite(table)):
        raise HtreeStatsError("a delay is not a finite number")
    return samples, sinks, table


def pair_skews(arrival):
    """{(a, b): arrival of a less arrival of b} of one sample, over root_pairs, so a positive skew means the
    sink first by name arrives later."""
    return {(first, second): arrival[first] - arrival[second] for first, second in root_pairs(arrival)}


def global_skew(arrival):
    """(latest less earliest, latest sink, earliest sink) of one sample; among equal arrivals the sink first
    by name is picked."""
    if len(arrival) < 2:
        raise HtreeStatsError(f"a global skew needs two sinks or more, not {len(arrival)}")
    names = sorted(arrival)
    latest = max(names, key=arrival.get)
    earliest = min(names, key=arrival.get)
    return arrival[latest] - arrival[earliest], latest, earliest


def statistics(arrivals):
    """The figures of one tree and edge from {sample: {sink: delay}}. Pair skew is a less b over root_pairs
    (a before b by name), pooled over pairs and samples; every sigma with ddof=1."""
    samples, sinks, table = _table(arrivals)
    if len(samples) < 2:
        raise HtreeStatsError(f"the global skew's sigma needs two samples or more, not {len(samples)}")
    pairs = root_pairs(sinks)
    if not pairs:
        raise HtreeStatsError(f"no two of the sinks {_listed(sinks)} share only the root")
    column = {sink: index for index, sink in enumerate(sinks)}

    # a less b, positive when a arrives later
    pair = table[:, [column[first] for first, _ in pairs]] - table[:, [column[second] for _, second in pairs]]

    skews, extremes = {}, {}
    for sample in samples:
        skew, latest, earliest = global_skew(arrivals[sample])
        skews[sample], extremes[sample] = skew, (latest, earliest)
    values = np.array([skews[sample] for sample in samples])
    mean, spread = float(values.mean()), sigma(values)
    largest = max(samples, key=skews.get)
    return dict(samples=len(samples), sinks=len(sinks), pairs=len(pairs),
                delay_mean=float(table.mean()), delay_sigma=sigma(table), pair_sigma=sigma(pair),
                skew_mean=mean, skew_sigma=spread, skew_bound=mean + 3 * spread,
                skew_largest=skews[largest], largest_sample=largest,
                skews=skews, extremes=extremes)


def tree_figures(rows):
    """{tree: {edge: statistics}} of checked rows, each with rerun_samples, the count of samples that
    were rerun."""
    found = {}
    for tree, edges in arrivals(rows).items():
        rerun = len({row["sample"] for row in rows if row["tree"] == tree and row["reruns"] > 0})
        found[tree] = {edge: dict(statistics(by_sample), rerun_samples=rerun) for edge, by_sample in edges.items()}
    return found


def _figure(figures, tree, edge, name):
    try:
        return figures[tree][edge][name]
    except KeyError:
        raise HtreeStatsError(f"no {name} of the {tree} tree's {edge} edge") from None


def ratios(figures):
    """{(tree, other): {edge: {figure: tree's over the other's}}} for each pair of RATIOS."""
    found = {}
    for tree, other in RATIOS:
        for edge in EDGES:
            for name in FIGURES:
                below = _figure(figures, other, edge, name)
                if below == 0:
                    raise HtreeStatsError(f"{tree} over {other}: the {other} tree's {edge} {name} is zero")
                found.setdefault((tree, other), {}).setdefault(edge, {})[name] = \
                    _figure(figures, tree, edge, name) / below
    return found


# NOMINAL CHECKS
def swing_misses(levels, vdd, share=SWING_SHARE):
    """{driver: swing over its supply} of the drivers whose output swing, highest less lowest level before
    the next edge, is short of share of the supply. levels is {driver: (lowest, highest)} in volts and vdd
    one supply or {driver: supply}."""
    # In a sample every driver has its own supply, up to 5% off nominal at 3 sigma, so pass each driver's
    # own there; against the nominal supply a low driver would miss with a full swing.
    if not levels:
        raise HtreeStatsError("no driver output levels to check")
    if not 0 < share <= 1:
        raise HtreeStatsError(f"a swing share of {share} is outside 0 to 1")
    misses = {}
    for driver in sorted(levels):
        supply = vdd.get(driver) if isinstance(vdd, dict) else vdd
        try:
            supply = float(supply)
        except (TypeError, ValueError):
            raise HtreeStatsError(f"driver {driver}: no supply given ({supply!r})") from None
        if not (math.isfinite(supply) and supply > 0):
            raise HtreeStatsError(f"driver {driver}: supply {supply} V is not a positive number")
        try:
            lowest, highest = (float(level) for level in levels[driver])
        except (TypeError, ValueError):
            raise HtreeStatsError(f"driver {driver}: output levels {levels[driver]!r} are not two numbers") from None
        if not (math.isfinite(lowest) and math.isfinite(highest)):
            raise HtreeStatsError(f"driver {driver}: output levels {lowest} and {highest} V are not both finite")
        if highest < lowest:
            raise HtreeStatsError(f"driver {driver}: highest level {highest} V below lowest {lowest} V")
        if highest - lowest < share * supply:
            misses[driver] = (highest - lowest) / supply
    return misses


def crossings(delays, sinks=None):
    """delays is {sink: {"rise": s, "fall": s}} of one run, None or NaN where a sink did not cross 50%.
    Returns it with float delays; raises NoCrossing naming each sink and edge without a crossing, and
    each of sinks that is absent."""
    expected = sorted(delays) if sinks is None else sorted(sinks)
    if not expected:
        raise HtreeStatsError("no sinks to check")
    found, missed = {}, []
    for sink in expected:
        edges = delays.get(sink, {})
        if not isinstance(edges, dict):
            raise HtreeStatsError(f"sink {sink}: delays {edges!r} are not {{edge: seconds}}")
        for edge in EDGES:
            value = edges.get(edge)
            try:
                value = math.nan if value is None else float(value)
            except (TypeError, ValueError):
                raise HtreeStatsError(f"sink {sink}: {edge} delay {value!r} is not a number") from None
            if math.isfinite(value):
                found.setdefault(sink, {})[edge] = value
            else:
                missed.append(f"{sink} {edge}")
    if missed:
        raise NoCrossing(f"no 50% crossing at {_listed(missed)}")
    return found


def sample_rows(tree, sample, seed, reruns, delays):
    """The CSV rows of one sample from {sink: {"rise": s, "fall": s}}."""
    found = crossings(delays)
    return [dict(tree=tree, sample=sample, seed=seed, reruns=reruns, sink=sink, rise_s=edges["rise"],
                 fall_s=edges["fall"]) for sink, edges in sorted(found.items())]


# REPORT
def _unit(seconds):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(seconds) >= scale:
            return scale, unit
    return 1e-12, "ps"


def _time(seconds):
    scale, unit = _unit(seconds)
    return f"{seconds / scale:.4g} {unit}"


def _runs(runs):
    if isinstance(runs, str):
        runs = dict.fromkeys(TREES, runs)
    missing = [tree for tree in TREES if not runs.get(tree)]
    if missing:
        raise HtreeStatsError(f"no run named for the {', '.join(missing)} tree")
    return runs


def _both(runs, tree, other):
    return runs[tree] if runs[tree] == runs[other] else f"{runs[tree]}, {runs[other]}"


def _paper(paper, name, tree=None):
    try:
        return paper[name] if tree is None else paper[name][tree]
    except (KeyError, TypeError):
        raise HtreeStatsError(f"the paper's figures lack {name}{'' if tree is None else ' of ' + tree}") from None


def report(figures, runs, paper=PAPER):
    """The figure tables of the H-tree report. figures is {tree: {edge: statistics with rerun_samples}} of
    all three trees, runs one run name or {tree: run name}, paper as PAPER."""
    runs = _runs(runs)
    missing = [tree for tree in TREES if tree not in figures]
    if missing:
        raise HtreeStatsError(f"no figures of the {', '.join(missing)} tree")
    divided = ratios(figures)

    lines = ["## Monte Carlo figures", "",
             "Insertion delay runs from the root input's 50% to the sink's 50%, over every sink and sample. Pair "
             "skew is the arrival of the sink first by name less the other's, over every pair of sinks that "
             "share only the root, and global skew is each sample's latest sink less its earliest. Every σ is "
             "taken with ddof=1.", "",
             "| Tree | Edge | Run | Samples | Rerun samples | Sinks | Delay mean | Delay σ | Pair-skew σ | "
             "Global skew mean | Global skew σ | Global skew mean + 3σ | Largest global skew |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for tree in TREES:
        for edge in EDGES:
            values = [_time(_figure(figures, tree, edge, name)) for name in FIGURES]
            lines.append(f"| {tree} | {edge} | {runs[tree]} | {_figure(figures, tree, edge, 'samples')} | "
                         f"{_figure(figures, tree, edge, 'rerun_samples')} | {_figure(figures, tree, edge, 'sinks')} | "
                         + " | ".join(values) + " |")

    lines += ["", "## Ratios between trees", "",
              "| Ratio | Edge | Runs | Delay mean | Delay σ | Pair-skew σ | Global skew mean | Global skew σ | "
              "Global skew mean + 3σ | Largest global skew |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for tree, other in RATIOS:
        for edge in EDGES:
            values = [f"{divided[(tree, other)][edge][name]:.3g}" for name in FIGURES]
            lines.append(f"| {tree} over {other} | {edge} | {_both(runs, tree, other)} | " + " | ".join(values) + " |")

    source = _paper(paper, "source")
    mean = {tree: _paper(paper, "delay_mean", tree) for tree in ("conv", "boost")}
    spread = {tree: _paper(paper, "delay_sigma", tree) for tree in ("conv", "boost")}
    skew = _paper(paper, "skew_ratio")
    ratio = divided[("conv", "boost")]

    def own(tree, name):
        return [_time(figures[tree][edge][name]) for edge in EDGES]

    def over(name):
        return [f"{ratio[edge][name]:.3g}" for edge in EDGES]

    rows = [("Mean delay, conv", _time(mean["conv"]), own("conv", "delay_mean"), runs["conv"]),
            ("Mean delay, boost", _time(mean["boost"]), own("boost", "delay_mean"), runs["boost"]),
            ("Mean delay, conv over boost", f"{mean['conv'] / mean['boost']:.3g}", over("delay_mean"),
             _both(runs, "conv", "boost")),
            ("Delay σ, conv", _time(spread["conv"]), own("conv", "delay_sigma"), runs["conv"]),
            ("Delay σ, boost", _time(spread["boost"]), own("boost", "delay_sigma"), runs["boost"]),
            ("Delay σ, conv over boost", f"{spread['conv'] / spread['boost']:.3g}", over("delay_sigma"),
             _both(runs, "conv", "boost")),
            ("3σ skew, conv over boost, beside our pair-skew 3σ", f"{skew:.3g}", over("pair_sigma"),
             _both(runs, "conv", "boost")),
            ("3σ skew, conv over boost, beside our global skew mean + 3σ", f"{skew:.3g}", over("skew_bound"),
             _both(runs, "conv", "boost"))]
    lines += ["", "## The paper's figures, compared only", "",
              f"These are the figures of {source}. They come from the paper's own process and design, not from "
              f"these runs, and stand beside ours for comparison only. No check is held to them. The paper gives "
              f"one 3σ skew ratio, which is set beside both of our skews.", "",
              "| Figure | Paper | This study, rise | This study, fall | Run |", "|---|---|---|---|---|"]
    for name, theirs, ours, run in rows:
        lines.append(f"| {name} | {theirs} | {ours[0]} | {ours[1]} | {run} |")
    return "\n".join(lines) + "\n"


def histogram(figures, folder):
    """The global skew of every sample, one panel a tree with both edges, into folder/htree_skew.png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    missing = [tree for tree in TREES if tree not in figures]
    if missing:
        raise HtreeStatsError(f"no figures of the {', '.join(missing)} tree")
    figure, axes = plt.subplots(1, len(TREES), figsize=(11, 3.6))
    for axis, tree in zip(axes, TREES):
        skews = {edge: np.array(list(_figure(figures, tree, edge, "skews").values()), dtype=float)
                 for edge in EDGES}
        if any(values.size == 0 for values in skews.values()):
            raise HtreeStatsError(f"no global skews of the {tree} tree")
        every = np.concatenate(list(skews.values()))
        scale, unit = _unit(float(every.max()))
        low, high = every.min() / scale, every.max() / scale
        if high <= low:
            low, high = low - 0.5, high + 0.5
        for edge in EDGES:
            axis.hist(skews[edge] / scale, bins=20, range=(low, high), histtype="step", label=edge)
        axis.set_title(tree, fontsize=9)
        axis.set_xlabel(f"global skew ({unit})")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("samples")
    figure.tight_layout()
    path = Path(folder) / "htree_skew.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
