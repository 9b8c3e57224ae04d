"""Report stamps: what a report checked, written with it and checked by the next step that reads it.

    stamp(inputs, tools=None, **meta) -> dict
        sha256 of each input (a file's bytes; a GDS with its date records zeroed, so a rebuild of
        the same geometry hashes the same; or the str/bytes given), the version of each tool
        (asked once per process), the date, the git commit when there is one, and `meta` (e.g.
        status='PASS', scope='corners ci, 0-run Monte Carlo').
    write_report(path, text, stamp, extra_files=None) -> Path
        The report (with a short stamp header), its sidecar <stem>.stamp.json and any extra files
        (path -> bytes, or None to remove an old one) are written to temporary names and renamed
        into place together: all are replaced or none is. A failure (read-only folder, full disk)
        is a ZapError that says the old files were left as they were.
    check_report(path, inputs) -> ("fresh" | "stale" | "missing", reason)
    verdict(path, inputs) -> ("PASS" | "FAIL" | "STALE" | "MISSING", reason)
        For a step that reads an earlier report: only a fresh report saying PASS is PASS.
"""
from __future__ import annotations

import datetime as _dt
import hashlib
import json
import os
import struct
import subprocess
from pathlib import Path

from . import ROOT, ZapError

HEADER = "zapshift stamp"        # first line of a report: '# zapshift stamp <id> ...' ('<!-- ...' in .md)
STAMP_VERSION = 1


# --------------------------------------------------------------------------------- hashing
def _gds_bytes(data: bytes) -> bytes:
    """GDS with the modification/access dates of BGNLIB and BGNSTR zeroed (KLayout and Magic write
    the time of writing there; the geometry is what a check checked)."""
    out = bytearray(data)
    i, n = 0, len(out)
    while i + 4 <= n:
        size, rtype = struct.unpack(">HB", bytes(out[i:i + 3]))
        if size < 4:
            break
        if rtype in (0x01, 0x05) and size == 28:            # BGNLIB, BGNSTR: 12 int16 dates
            out[i + 4:i + 28] = bytes(24)
        i += size
    return bytes(out)


def digest(value: Path | str | bytes) -> str:
    """sha256 of an input: a file's content (GDS dates zeroed), or the str/bytes itself."""
    if isinstance(value, Path):
        data = value.read_bytes()
        if value.suffix.lower() in (".gds", ".gds2"):
            data = _gds_bytes(data)
    elif isinstance(value, str):
        data = value.encode()
    elif isinstance(value, (bytes, bytearray)):
        data = bytes(value)
    else:
        raise TypeError(f"stamp input should be Path, str or bytes, got {type(value).__name__}")
    return hashlib.sha256(data).hexdigest()


def _digests(inputs: dict) -> dict[str, str | None]:
    out = {}
    for name, v in inputs.items():
        try:
            out[str(name)] = digest(v)
        except FileNotFoundError:
            out[str(name)] = None
    return out


_GIT: dict[str, str | None] = {}


def git_commit() -> str | None:
    if "c" not in _GIT:
        try:
            p = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                               capture_output=True, text=True, timeout=10)
            c = p.stdout.strip() if p.returncode == 0 else None
            if c:
                d = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                   capture_output=True, text=True, timeout=10)
                if d.returncode == 0 and d.stdout.strip():
                    c += "+dirty"
            _GIT["c"] = c
        except (OSError, subprocess.SubprocessError):
            _GIT["c"] = None
    return _GIT["c"]


def _rel(p) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def stamp(inputs: dict[str, Path | str | bytes], tools: list[str] | None = None, **meta) -> dict:
    from .tools import tool_version
    missing = [k for k, v in inputs.items() if isinstance(v, Path) and not v.is_file()]
    if missing:
        raise ZapError(f"stamp: input(s) {', '.join(f'{k} ({_rel(inputs[k])})' for k in missing)} not found")
    return {"version": STAMP_VERSION,
            "date": _dt.datetime.now().astimezone().isoformat(timespec="seconds"),
            "git": git_commit(),
            "inputs": {k: {"sha256": h, "path": _rel(inputs[k]) if isinstance(inputs[k], Path) else None}
                       for k, h in _digests(inputs).items()},
            "tools": {t: tool_version(t) for t in (tools or [])},
            **meta}


# --------------------------------------------------------------------------------- writing
def _header(st: dict, sid: str, markdown: bool) -> str:
    ins = ", ".join(f"{k} {v['sha256'][:12]}" for k, v in st["inputs"].items())
    tools = "; ".join(f"{k} {v}" for k, v in st["tools"].items()) or "-"
    extra = [f"{k}: {st[k]}" for k in ("status", "scope") if k in st]
    lines = [f"{HEADER} {sid}  {st['date']}  git {st.get('git') or 'n/a'}",
             f"inputs (sha256): {ins}", f"tools: {tools}"] + extra
    if markdown:
        return "<!-- " + "\n     ".join(lines) + " -->\n\n"
    return "\n".join("# " + ln for ln in lines) + "\n\n"


def _is_header(first_line: str) -> bool:
    return first_line.startswith((f"# {HEADER} ", f"<!-- {HEADER} "))


def stamp_path(path: Path) -> Path:
    path = Path(path)
    return path.with_name(path.stem + ".stamp.json")


def _stamp_id(st: dict) -> str:
    return hashlib.sha256(json.dumps(st, sort_keys=True).encode()).hexdigest()[:16]


def _tmp_name(p: Path) -> Path:
    return p.with_name(f".{p.name}.{os.getpid()}.tmp")


def _write_file(p: Path, data: bytes) -> None:
    with open(p, "wb") as f:
        f.write(data)
        f.flush()
        os.fsync(f.fileno())


def replace_together(files: dict[Path, bytes | None]) -> None:
    """Replace every file (None = remove it) or none of them: all are written to temporary names
    first; old files are kept aside until every rename has been made, and put back on a failure."""
    files = {Path(k): v for k, v in files.items()}
    temps: dict[Path, Path] = {}
    backups: dict[Path, Path] = {}
    done: list[Path] = []
    try:
        for p, data in files.items():
            p.parent.mkdir(parents=True, exist_ok=True)
            if data is not None:
                t = _tmp_name(p)
                temps[p] = t
                _write_file(t, data)
        for p in files:
            if p.exists():
                b = p.with_name(f".{p.name}.{os.getpid()}.old")
                os.replace(p, b)
                backups[p] = b
        for p, t in temps.items():
            os.replace(t, p)
            done.append(p)
    except OSError as e:
        for p in done:                                    # undo: new files out, old ones back
            try:
                p.unlink()
            except OSError:
                pass
        for p, b in backups.items():
            try:
                os.replace(b, p)
            except OSError:
                pass
        for t in temps.values():
            try:
                t.unlink()
            except OSError:
                pass
        where = ", ".join(_rel(p) for p in files)
        raise ZapError(f"cannot write {where}: {e.strerror or e}"
                       f"{' (' + e.filename + ')' if getattr(e, 'filename', None) else ''}; "
                       "the old files were left as they were") from None
    for b in backups.values():
        try:
            b.unlink()
        except OSError:
            pass


def write_report(path: Path, text: str, stamp: dict, extra_files: dict[Path, bytes | None] | None = None) -> Path:
    path = Path(path)
    st = {**stamp, "report": path.name}
    sid = _stamp_id(st)
    body = _header(st, sid, path.suffix.lower() == ".md") + text
    if not body.endswith("\n"):
        body += "\n"
    extras = {Path(k): v for k, v in (extra_files or {}).items()}
    side = {**st, "id": sid, "report_sha256": hashlib.sha256(body.encode()).hexdigest(),
            "extra_files": {_rel(p): (None if v is None else hashlib.sha256(v).hexdigest())
                            for p, v in extras.items()}}
    files: dict[Path, bytes | None] = {path: body.encode(), **extras}
    files[stamp_path(path)] = (json.dumps(side, indent=1, default=str) + "\n").encode()   # renamed last
    replace_together(files)
    return path


# --------------------------------------------------------------------------------- checking
def read_stamp(path: Path) -> dict | None:
    sp = stamp_path(path)
    try:
        return json.loads(sp.read_text())
    except (FileNotFoundError, json.JSONDecodeError, UnicodeDecodeError):
        return None


def report_body(path: Path) -> str:
    """The report's text without its stamp header."""
    text = Path(path).read_text(errors="replace")
    if _is_header(text.split("\n", 1)[0]):
        head, _, rest = text.partition("\n\n")
        return rest
    return text


def check_report(path: Path, inputs: dict[str, Path | str | bytes]) -> tuple[str, str]:
    path = Path(path)
    if not path.is_file():
        return "missing", f"{_rel(path)} does not exist"
    st = read_stamp(path)
    if st is None:
        return "stale", f"{_rel(path)} has no readable stamp ({stamp_path(path).name})"
    body = path.read_bytes()
    if hashlib.sha256(body).hexdigest() != st.get("report_sha256"):
        return "stale", f"{_rel(path)} does not match its stamp (written apart from it)"
    first = body.split(b"\n", 1)[0].decode(errors="replace")
    if not _is_header(first) or st.get("id") not in first.split():
        return "stale", f"{_rel(path)}: stamp header and {stamp_path(path).name} disagree"
    for rel, h in (st.get("extra_files") or {}).items():
        p = ROOT / rel if not Path(rel).is_absolute() else Path(rel)
        if p.parent.resolve() != path.parent.resolve():
            continue              # written with the report; only files beside it are checked here
        if h is None:
            if p.exists():
                return "stale", f"{rel} exists but was not written with {path.name}"
            continue
        try:
            if hashlib.sha256(p.read_bytes()).hexdigest() != h:
                return "stale", f"{rel} was not written with {path.name}"
        except FileNotFoundError:
            return "stale", f"{rel}, written with {path.name}, is gone"
    had = st.get("inputs") or {}
    now = _digests(inputs)
    if set(had) != set(now):
        return "stale", (f"{_rel(path)} checked inputs {sorted(had)}, this step asks about {sorted(now)}")
    for k, h in now.items():
        if h is None:
            return "stale", f"input '{k}' ({_rel(inputs[k])}) no longer exists"
        if had[k].get("sha256") != h:
            return "stale", f"input '{k}' changed since {_rel(path)} was written ({st.get('date')})"
    return "fresh", f"{_rel(path)} matches its inputs (stamped {st.get('date')})"


def verdict(path: Path, inputs: dict[str, Path | str | bytes]) -> tuple[str, str]:
    """PASS only for a fresh report whose stamp says status PASS; else FAIL, STALE or MISSING."""
    state, why = check_report(path, inputs)
    if state != "fresh":
        return state.upper(), why
    st = read_stamp(path) or {}
    status = st.get("status")
    if status == "PASS":
        return "PASS", why
    return "FAIL", f"{_rel(path)} says {status or 'no status'}"
