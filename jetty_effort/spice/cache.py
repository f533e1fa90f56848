import hashlib
import json
import re
import sqlite3
import subprocess
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(?:\s+(\S+))?", re.I)


@lru_cache(maxsize=None)
def ngspice_version():
    completed = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True)
    for line in completed.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip()
    raise RuntimeError("ngspice -v printed no version line")


def library_section(text, section):
    """The lines of a library's section, between its .lib line and the .endl after it."""
    lines = None
    for line in text.splitlines():
        words = line.split()
        if lines is None:
            if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == section:
                lines = []
        elif words[:1] and words[0].lower() == ".endl":
            return "\n".join(lines)
        else:
            lines.append(line)
    raise FileNotFoundError(f"library section {section} " + ("not found" if lines is None else "has no .endl"))


@lru_cache(maxsize=4096)
def _file_facts(path, section, mtime_ns, size):
    """Digest of one file's own text, and the files that its section reads."""
    text = Path(path).read_text(errors="replace")
    body = library_section(text, section) if section else text
    references = [reference for reference in (_reference(line, Path(path).parent) for line in body.splitlines())
                  if reference]
    return hashlib.sha256(text.encode()).hexdigest(), tuple(references)


def _file_digest(path, section):
    """Digest of a file and of every file it reads through .lib sections and .include, followed each time."""
    stat = Path(path).stat()
    own, references = _file_facts(str(path), section, stat.st_mtime_ns, stat.st_size)
    digest = hashlib.sha256(f"{own} {section or ''}".encode())
    for target, target_section in references:
        digest.update(_file_digest(target, target_section).encode())
    return digest.hexdigest()


def _reference(line, base):
    match = INCLUDE.match(line)
    if not match:
        return None
    kind, target, section = match.groups()
    target = Path(target.strip("\"'"))
    if not target.is_absolute():
        target = base / target
    return str(target), (section if kind.lower() == "lib" else None)


def _reference_digest(line, base):
    reference = _reference(line, base)
    return _file_digest(*reference) if reference else ""


def deck_key(deck):
    """SHA-256 of the deck with every read file replaced by its contents' digest, the .spiceinit and ngspice's version."""
    digest = hashlib.sha256()
    for line in deck.text.splitlines():
        reference = _reference_digest(line, Path.cwd())
        digest.update((reference or line).encode() + b"\n")
    digest.update(deck.spiceinit.encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


class CacheError(Exception):
    pass


class Cache:
    def __init__(self, path):
        self.path = str(path)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        existing = Path(path).is_file() and Path(path).stat().st_size > 0
        with self._guarded():
            self.connection = sqlite3.connect(path)
        try:
            with self._guarded():
                if existing:
                    self._check()
                self.connection.execute("create table if not exists deck (key text primary key, results text)")
                self.connection.commit()
        except CacheError:
            self.connection.close()
            raise

    def _check(self):
        """Refuse a damaged file at once, because a file with damaged pages opens and fails only at the query that
        reaches them, which may be the write after a long simulation."""
        verdict = self.connection.execute("pragma quick_check").fetchone()[0]
        if verdict != "ok":
            raise CacheError(self._message("database disk image is malformed"))

    def _message(self, reason):
        return (f"{self.path} is not a readable ngspice cache ({reason}); remove it or move it aside, "
                f"and the next run starts a new one and simulates every deck again")

    @contextmanager
    def _guarded(self):
        try:
            yield
        except sqlite3.DatabaseError as error:
            raise CacheError(self._message(error)) from error

    def get(self, key):
        with self._guarded():
            row = self.connection.execute("select results from deck where key = ?", (key,)).fetchone()
        return json.loads(row[0]) if row else None

    def put(self, key, results):
        with self._guarded(), self.connection:
            self.connection.execute("insert or replace into deck values (?, ?)", (key, json.dumps(results)))

    def close(self):
        self.connection.close()
