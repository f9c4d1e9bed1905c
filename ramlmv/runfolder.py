"""A sign-off run's folder as signoff leaves it, read for the datasheet and the mismatch summary.

`signoff run` and `signoff sim --out DIR` both write spec/values.csv (one line for each figure
that a row judged: row, where, value, unit, netlist), spec/table.md, and one folder for each
bench run, spec/BENCH/POINT, holding that run's log (run.log for a deck, command.log for a
command, post.log for a deck's script) and the cells it simulated (cells.spice). POINT is the
corner's name, then its conditions and its mismatch sample: tt, tt_temp_-20, ss_cold_sample_2.
`signoff run` adds report.json. Benches print their figures as lines `name = number`, read here
as signoff reads them; anything else is an error or a figure that is not there, never a zero.
"""
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# signoff's own reading of a printed figure: an optional ngspice plot prefix, a name, '=', a value
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
LOGS = ("command.log", "run.log", "post.log")


class RunError(RuntimeError):
    """The run folder lacks what is read, or holds it garbled."""


def figures(text):
    """{name in lower case: [values]} of the lines `name = number`; nan where a measure failed or
    the value is no number."""
    found = {}
    for line in text.split("\n"):
        hit = FAILED.match(line)
        if hit:
            found.setdefault((hit[1] or hit[2]).lower(), []).append(math.nan)
            continue
        hit = VALUE.match(line)
        if not hit or hit[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", hit[2])
        found.setdefault(hit[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def load_config(path):
    """A signoff configuration with its included files: {'corner': [...], 'spec': [...], 'bench': [...]}."""
    out = {"corner": [], "spec": [], "bench": []}
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    with open(path, "rb") as f:
        data = tomllib.load(f)
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        sub = load_config(os.path.join(root, p))
        for k in out:
            out[k] += sub[k]
    for k in out:
        out[k] += data.get(k, [])
    return out


@dataclass(frozen=True)
class Point:
    corner: str
    sample: int = 0          # 0: the nominal run, no mismatch
    conditions: str = ""     # e.g. "temp=-20"

    def __str__(self):
        return " ".join(filter(None, [self.corner, self.conditions, f"sample {self.sample}" * bool(self.sample)]))


def parse_point(folder_name, corners):
    """The Point of a bench run's folder name, given the configuration's corner names."""
    for c in sorted(corners, key=len, reverse=True):
        if folder_name == c or folder_name.startswith(c + "_"):
            rest = folder_name[len(c) + 1:]
            m = re.fullmatch(r"(.*?)_?sample_(\d+)", rest)
            sample = int(m[2]) if m else 0
            cond = m[1] if m else rest
            cond = re.sub(r"^([a-z]\w*?)_(" + NUMBER + ")$", r"\1=\2", cond) if cond else ""
            return Point(c, sample, cond)
    raise RunError(f"the bench run folder {folder_name} names no corner of the configuration")


def parse_where(where, corners):
    """The Point of values.csv's `where` (signoff's text: 'ss_cold sample 1', 'tt temp=-20')."""
    words = where.split()
    if not words or words[0] not in corners:
        raise RunError(f"values.csv: '{where}' names no corner of the configuration")
    sample, cond = 0, []
    i = 1
    while i < len(words):
        if words[i] == "sample" and i + 1 < len(words) and words[i + 1].isdigit():
            sample = int(words[i + 1])
            i += 2
        else:
            cond.append(words[i])
            i += 1
    return Point(words[0], sample, " ".join(cond))


@dataclass
class BenchRun:
    bench: str
    point: Point
    folder: str
    values: dict          # {name: [values]}, empty where there is no log
    log: str              # the log read, or "" where there is none
    reason: str = ""      # why there is no log, or the log's own 'failed' line


def failure_line(text):
    """A command bench's own line saying why it failed, or ''."""
    lines = [ln.strip() for ln in text.split("\n") if re.search(r"\bfailed\b|not measured|Traceback|Error", ln)]
    return lines[-1][:200] if lines else ""


class Run:
    """One run folder (the `--out` of signoff run or sim) with its configuration."""

    def __init__(self, folder, config="signoff/ramlmv.toml"):
        self.folder = folder
        self.config = load_config(config)
        self.corners = {c["name"]: c for c in self.config["corner"]}
        self.rows = {r["name"]: r for r in self.config["spec"]}
        self.spec = os.path.join(folder, "spec")
        if not os.path.isdir(self.spec):
            raise RunError(f"{self.spec} is missing: no bench ran in {folder}")
        self._runs = None

    def benches(self):
        return sorted(d for d in os.listdir(self.spec) if os.path.isdir(os.path.join(self.spec, d)))

    def runs(self, bench):
        """Every run of a bench, in the order of the corners in the configuration, then conditions and sample."""
        base = os.path.join(self.spec, bench)
        if not os.path.isdir(base):
            return []
        order = list(self.corners)
        out = []
        for name in os.listdir(base):
            path = os.path.join(base, name)
            if not os.path.isdir(path):
                continue
            p = parse_point(name, self.corners)
            logs = [os.path.join(path, f) for f in LOGS if os.path.exists(os.path.join(path, f))]
            text = "".join(open(f, errors="replace").read() for f in logs)
            found = figures(text)
            if not logs:
                reason = f"no log in {path}"
            else:
                reason = failure_line(text) or (f"no line 'name = number' in {', '.join(logs)}" * (not found))
            out.append(BenchRun(bench, p, path, found, ", ".join(logs), reason))
        out.sort(key=lambda r: (order.index(r.point.corner), r.point.conditions, r.point.sample))
        return out

    def cells(self, bench):
        """(extracted, schematic) cell names of a bench, from the cells.spice of its runs."""
        for r in self.runs(bench):
            path = os.path.join(r.folder, "cells.spice")
            if os.path.exists(path):
                return cells_of(open(path).read())
        raise RunError(f"no cells.spice under {os.path.join(self.spec, bench)}: which cells bench {bench} "
                       "simulated is not recorded")

    def source(self, bench):
        """Where a bench's figures come from: the model, or the cells extracted and schematic."""
        if bench == "model":
            return "model"
        ext, sch = self.cells(bench)
        parts = [f"extracted {', '.join(ext)}" * bool(ext), f"schematic {', '.join(sch)}" * bool(sch)]
        return "; ".join(p for p in parts if p) or "no cell"

    def values(self):
        """values.csv as a list of dicts with the point parsed and the value a float."""
        path = os.path.join(self.spec, "values.csv")
        if not os.path.exists(path):
            raise RunError(f"{path} is missing")
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        want = ["row", "where", "value", "unit", "netlist"]
        if not rows and open(path).read().split("\n")[0].split(",") != want:
            raise RunError(f"{path} is not signoff's values.csv (header {want})")
        out = []
        for i, r in enumerate(rows, 2):
            if list(r) != want or None in r.values():
                raise RunError(f"{path}, line {i}: not the columns {want}")
            if r["row"] not in self.rows:
                raise RunError(f"{path}, line {i}: row {r['row']} is not in the configuration")
            try:
                v = float(r["value"])
            except ValueError:
                raise RunError(f"{path}, line {i}: value '{r['value']}' is no number") from None
            out.append(dict(r, value=v, point=parse_where(r["where"], self.corners)))
        return out

    def figure(self, bench, name):
        """[(point, value)] of a printed figure over a bench's runs; a run that printed none, or
        whose measure failed, is left out (missing() says which)."""
        out = []
        for r in self.runs(bench):
            vals = [v for v in r.values.get(name, []) if not math.isnan(v)]
            if vals and len(vals) == len(r.values[name]):
                out.append((r.point, vals[-1]))
        return out

    def missing(self, bench, name):
        """[(point, reason)] of the runs of a bench that printed no usable `name`."""
        out = []
        for r in self.runs(bench):
            vals = r.values.get(name)
            if vals is None:
                out.append((r.point, f"no line '{name} = number'" + f" ({r.reason})" * bool(r.reason)))
            elif any(math.isnan(v) for v in vals):
                out.append((r.point, f"{name} has no value (its measure failed)"))
        return out


def cells_of(text):
    """(extracted, schematic) from signoff's cells.spice: '* NAME, extracted by the project' heads
    an extracted cell, a plain '* NAME' a schematic."""
    head = re.findall(r"(?m)^\* (\w+)(, extracted[^\n]*)?$", text)
    ext = [n for n, e in head if e]
    sch = [n for n, e in head if not e and n not in ext]
    return ext, sch


def report(folder):
    """report.json of a `signoff run`, with the run's start (its .signoff mark) and end (the report)."""
    path = os.path.join(folder, "report.json")
    if not os.path.exists(path):
        raise RunError(f"{path} is missing: no `signoff run` finished in {folder}")
    try:
        rep = json.load(open(path))
    except json.JSONDecodeError as e:
        raise RunError(f"{path} is garbled: {e}") from None
    if "verdict" not in rep:
        raise RunError(f"{path} holds no verdict")
    mark = os.path.join(folder, ".signoff")
    rep["_started"] = os.path.getmtime(mark) if os.path.exists(mark) else None
    rep["_ended"] = os.path.getmtime(path)
    return rep


def _git(root, *args, stdin=None):
    return subprocess.run(["git", "-C", root, *args], input=stdin, capture_output=True, check=True).stdout


def commit_of_inputs(inputs, root=".", depth=400, before=None):
    """The newest commit (short hash), made before the time `before` (seconds since the epoch) where
    it is given, whose files equal the run's inputs that git tracks (report.json 'inputs': path ->
    sha256), and how many tracked inputs were compared; (None, n) where none of `depth` commits does."""
    try:
        tracked = set(_git(root, "ls-files").decode().split("\n"))
        until = [f"--before=@{int(before)}"] if before else []
        revs = _git(root, "rev-list", f"--max-count={depth}", *until, "HEAD").decode().split()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return None, 0
    paths = sorted(p for p in inputs if p in tracked)
    if not paths:
        return None, 0
    cache = {}
    for rev in revs:
        listing = _git(root, "ls-tree", "-r", rev, "--", *paths).decode().split("\n")
        blobs = {ln.split("\t")[1]: ln.split()[2] for ln in listing if "\t" in ln}
        if set(blobs) != set(paths):
            continue
        need = [b for b in set(blobs.values()) if b not in cache]
        for b in need:
            cache[b] = hashlib.sha256(_git(root, "cat-file", "blob", b)).hexdigest()
        if all(cache[blobs[p]] == inputs[p] for p in paths):
            return _git(root, "rev-parse", "--short", rev).decode().strip(), len(paths)
    return None, len(paths)
