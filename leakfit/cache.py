import hashlib
import io
import os
import re
import tempfile
from pathlib import Path

import numpy as np

from .ngspice import (NgspiceError, Session, SmallSignalPoints, Sweep, Transient, run_small_signal_points, run_sweep,
                      run_transient)

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)

_expanded = {}


# INCLUDE EXPANSION
# The key hashes every included file's content, not its path, so a netlist
# included from another folder still hits and one edited in place misses.

def expand(text, base, depth=0):
    if depth > 20:
        raise NgspiceError("includes nest deeper than 20 levels")
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        name = match.group(2).strip("'\"")
        path = Path(os.path.expandvars(name))
        if not path.is_absolute():
            path = Path(base) / path
        out.append(f"* {match.group(1)}{match.group(3)}")
        out.append(_expand_file(path, depth))
    return "\n".join(out)


def _expand_file(path, depth):
    try:
        status = path.stat()
    except OSError as error:
        raise NgspiceError(f"included file {path} is missing") from error
    memo = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    if memo not in _expanded:
        _expanded[memo] = expand(path.read_text(errors="replace"), path.parent, depth + 1)
    return _expanded[memo]


def key(deck_text, base, commands, version):
    digest = hashlib.sha256()
    for part in (expand(deck_text, base), "\n".join(commands), version):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# RESULT STORE

class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, digest):
        return self.folder / digest[:2] / f"{digest}.npz"

    def load(self, digest):
        path = self.path(digest)
        if not path.is_file():
            return None
        try:
            with np.load(path, allow_pickle=False) as archive:
                count = int(archive["count"])
                results = []
                for index in range(count):
                    prefix = f"{index}/"
                    results.append({name[len(prefix):]: archive[name] for name in archive.files
                                    if name.startswith(prefix)})
            return results
        except Exception:
            return None

    def store(self, digest, results):
        path = self.path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = {"count": np.array(len(results))}
        for index, data in enumerate(results):
            for name, values in data.items():
                arrays[f"{index}/{name}"] = np.asarray(values)
        buffer = io.BytesIO()
        np.savez(buffer, **arrays)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "wb") as stream:
            stream.write(buffer.getvalue())
        os.replace(temporary, path)


def default_cache():
    return Cache(Path(os.environ.get("LEAKFIT_CACHE", Path.cwd() / "build" / "cache")))


# CACHED SIMULATION

def simulate(deck_text, deck_path, sweeps, saves, cache=None, sentinel=None):
    """Run DC sweeps on one circuit and return one dict of vectors per sweep."""
    return simulate_analyses(deck_text, deck_path, sweeps, saves, cache, sentinel)


# MIXED ANALYSES
# DC sweeps, transients and AC sweeps run in the given order on one loaded
# circuit. A transient or AC run that fails raises, so only clean results and
# sweeps with no point solved by continuation are stored.

def _analysis_commands(analysis):
    if isinstance(analysis, Transient):
        return list(analysis.alters) + [analysis.bounds, analysis.command()]
    if isinstance(analysis, Sweep):
        return list(analysis.alters) + [analysis.command()]
    if isinstance(analysis, SmallSignalPoints):
        commands = list(analysis.alters)
        for value in analysis.values:
            commands += [analysis.point_alter(value), analysis.command()]
        return commands
    raise TypeError(f"no runner for {type(analysis).__name__}")


def simulate_analyses(deck_text, deck_path, analyses, saves, cache=None, sentinel=None):
    """One dict of vectors per analysis: the saves, with time for a transient
    and the frequencies and DC points for AC runs, whose saves come back
    complex. A sentinel is checked on the DC sweeps."""
    session = Session.get()
    deck_path = Path(deck_path)
    commands = [f"save {name}" for name in saves]
    for analysis in analyses:
        commands += _analysis_commands(analysis)
    digest = key(deck_text, deck_path.parent, commands, session.version)
    if cache is not None:
        cached = cache.load(digest)
        if cached is not None and len(cached) == len(analyses):
            return cached

    deck_path.parent.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(deck_text)
    session.load(deck_text, str(deck_path))
    for name in saves:
        session.command(f"save {name}")
    results = []
    retried = 0
    for analysis in analyses:
        if isinstance(analysis, Transient):
            results.append(run_transient(session, analysis, saves))
        elif isinstance(analysis, SmallSignalPoints):
            results.append(run_small_signal_points(session, analysis, saves))
        else:
            data, count = run_sweep(session, analysis, saves, sentinel)
            results.append(data)
            retried += count
    if cache is not None and retried == 0:
        cache.store(digest, results)
    return results
