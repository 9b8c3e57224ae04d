"""One runner for every external tool (ngspice, Magic, netgen, KLayout, the kit's run_drc.py/run_lvs.py).

Every process starts in its own session (so its own process group) and is entered in a registry
until it has been reaped. A timeout, an interrupt (SIGINT/SIGTERM, see `install_signal_handlers`)
or `kill_all` ends the whole tree the process started: the group, plus every descendant found by a
walk of /proc (a child that made its own session is still found through its parent), first with
SIGTERM, then SIGKILL after a grace period. Each ending says which pids it ended.

A missing executable is a ZapError naming the file and field that named it (e.g.
"kits/sg13g2.yaml: field 'tools.python' names /opt/eda/bin/python, which does not exist").

ngspice keeps running through spicelib (it builds the command line: switches, -o log, -r raw);
`hook_spicelib` makes spicelib hand the process start to `run` here instead of its own
subprocess call, so ngspice runs are registered and ended like every other tool.

    resolve(exe, env=None, source=None) -> str
    start(cmd, *, cwd=None, env=None, stdin=DEVNULL, stdout=None, stderr=None, timeout=None,
          source=None, what=None) -> Process            # a subprocess.Popen, registered
    run(cmd, *, cwd=None, env=None, timeout=None, capture=True, stdout=None, stderr=None,
        source=None, what=None) -> subprocess.CompletedProcess
    kill_tree(pid, grace=3.0) -> list[int]
    kill_all(grace=3.0) -> list[int]
    running() -> list[dict]
    install_signal_handlers() -> None
    tool_version(exe, env=None) -> str                  # asked once per process
"""
from __future__ import annotations

import atexit
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

from . import ZapError


class ToolError(ZapError):
    """An external tool could not be started or did not finish."""


class ToolTimeout(ToolError, subprocess.TimeoutExpired):
    """A tool ran past its timeout; its whole process tree was ended (pids in `ended`)."""

    def __init__(self, cmd, timeout, ended, what=None):
        subprocess.TimeoutExpired.__init__(self, cmd, timeout)
        self.ended = list(ended)
        self.what = what or Path(str(cmd[0])).name
        self.args = (str(self),)

    def __str__(self):
        return (f"{self.what} did not finish in {self.timeout:g} s; ended its process tree "
                f"(pids {', '.join(map(str, self.ended)) or 'none left'})")


class Interrupted(KeyboardInterrupt):
    """SIGINT or SIGTERM: every registered process tree has been ended (pids in `ended`)."""

    def __init__(self, signum: int = signal.SIGINT, ended=()):
        super().__init__(f"signal {signum}")
        self.signum = signum
        self.ended = list(ended)


# ------------------------------------------------------------------------------------ registry
_LOCK = threading.RLock()
_REGISTRY: dict[int, dict] = {}          # pid -> {"cmd", "what", "started", "proc"}
_STOP = threading.Event()                # set by an interrupt: no new process starts after it
_ENDED: list[int] = []                   # pids ended by the last interrupt / kill_all


def running() -> list[dict]:
    """The registered processes still running: [{'pid', 'what', 'cmd', 'seconds'}]."""
    now = time.monotonic()
    with _LOCK:
        return [{"pid": pid, "what": e["what"], "cmd": e["cmd"], "seconds": now - e["started"]}
                for pid, e in _REGISTRY.items()]


def _register(p: "Process", cmd, what) -> None:
    with _LOCK:
        _REGISTRY[p.pid] = {"cmd": [str(c) for c in cmd], "what": what, "started": time.monotonic(),
                            "proc": p}


def _unregister(pid: int) -> None:
    with _LOCK:
        _REGISTRY.pop(pid, None)


# ------------------------------------------------------------------------------ process trees
def _stat(pid: int) -> tuple[str, int, int] | None:
    """(state, ppid, pgid) of a process from /proc, or None when it is gone."""
    try:
        raw = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    rest = raw[raw.rfind(")") + 2:].split()       # the command name may hold spaces and ')'
    return rest[0], int(rest[1]), int(rest[2])


def _all_pids() -> list[int]:
    return [int(n) for n in os.listdir("/proc") if n.isdigit()]


def tree(pid: int) -> list[int]:
    """pid, every descendant of it (by parent links) and every member of its process group."""
    table = {}
    for p in _all_pids():
        s = _stat(p)
        if s:
            table[p] = s
    out = [pid] if pid in table else []
    seen = set(out)
    frontier = [pid]
    while frontier:
        parent = frontier.pop()
        for p, (_st, ppid, _pg) in table.items():
            if ppid == parent and p not in seen:
                seen.add(p)
                out.append(p)
                frontier.append(p)
    for p, (_st, _ppid, pgid) in table.items():
        if pgid == pid and p not in seen:
            seen.add(p)
            out.append(p)
    return out


def _alive(pid: int) -> bool:
    s = _stat(pid)
    return s is not None and s[0] not in ("Z", "X")


def _signal(pid: int, sig: int) -> None:
    try:
        os.kill(pid, sig)
    except (ProcessLookupError, PermissionError):
        pass


def kill_tree(pid: int, grace: float = 3.0) -> list[int]:
    """End a process, its process group and every descendant: SIGTERM, then SIGKILL after `grace`
    seconds for what is left. Returns the pids that were alive and are now ended."""
    members = [p for p in tree(pid) if _alive(p) and p != os.getpid()]
    if not members:
        return []
    try:
        os.killpg(pid, signal.SIGTERM)
    except (ProcessLookupError, PermissionError):
        pass
    for p in members:
        _signal(p, signal.SIGTERM)
    deadline = time.monotonic() + grace
    while time.monotonic() < deadline and any(_alive(p) for p in members):
        time.sleep(0.05)
    left = [p for p in members if _alive(p)]
    if left:
        try:
            os.killpg(pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
        for p in left:
            _signal(p, signal.SIGKILL)
        deadline = time.monotonic() + 2.0
        while time.monotonic() < deadline and any(_alive(p) for p in left):
            time.sleep(0.02)
    return sorted(p for p in members if not _alive(p))


def kill_all(grace: float = 3.0) -> list[int]:
    """End every registered process tree; returns the pids ended (also kept in `last_ended()`)."""
    with _LOCK:
        pids = list(_REGISTRY)
    ended = []
    for pid in pids:
        ended += kill_tree(pid, grace)
    with _LOCK:
        _ENDED[:] = sorted(set(ended))
        return list(_ENDED)


def last_ended() -> list[int]:
    with _LOCK:
        return list(_ENDED)


def stop_requested() -> bool:
    return _STOP.is_set()


def reset_stop() -> None:
    """Allow new processes again after an interrupt (tests; a long-lived caller that goes on)."""
    _STOP.clear()


# ------------------------------------------------------------------------------------ starting
def resolve(exe: str | os.PathLike, env: dict | None = None, source: str | None = None) -> str:
    """The executable to run; a ZapError naming `source` (file and field) when it is missing."""
    exe = str(exe)
    where = f"{source} names" if source else "tool"
    if os.sep in exe:
        if not Path(exe).exists():
            raise ToolError(f"{where} {exe}, which does not exist")
        if not os.access(exe, os.X_OK):
            raise ToolError(f"{where} {exe}, which is not executable")
        return exe
    path = (env or os.environ).get("PATH", os.defpath)
    found = shutil.which(exe, path=path)
    if found is None:
        raise ToolError(f"{where} '{exe}', which is not on PATH")
    return found


class Process(subprocess.Popen):
    """A registered process in its own session. wait() ends the whole tree when the deadline
    given at start passes (ToolTimeout) and unregisters the process once it has been reaped."""

    def __init__(self, cmd, *, timeout=None, what=None, **kw):
        self._deadline = None if timeout is None else time.monotonic() + timeout
        self._timeout = timeout
        self.what = what or Path(str(cmd[0])).name
        super().__init__(cmd, start_new_session=True, **kw)
        _register(self, cmd, self.what)

    def poll(self):
        rc = super().poll()
        if rc is not None:
            _unregister(self.pid)
        return rc

    def wait(self, timeout=None):
        limit, caller_short = timeout, timeout is not None
        if self._deadline is not None:
            left = max(0.0, self._deadline - time.monotonic())
            caller_short = timeout is not None and timeout < left
            limit = left if limit is None else min(limit, left)
        try:
            rc = super().wait(limit)
        except subprocess.TimeoutExpired:
            if caller_short:
                raise                                   # the caller's own shorter wait
            ended = kill_tree(self.pid)
            super().wait()
            _unregister(self.pid)
            raise ToolTimeout(self.args, self._timeout, ended, self.what) from None
        _unregister(self.pid)
        if _STOP.is_set():
            raise Interrupted(ended=last_ended())
        return rc


def start(cmd, *, cwd=None, env=None, stdin=subprocess.DEVNULL, stdout=None, stderr=None,
          timeout: float | None = None, source: str | None = None, what: str | None = None,
          text: bool = False) -> Process:
    """Start cmd in its own session, registered; the caller waits with .wait() (or .communicate())."""
    if _STOP.is_set():
        raise Interrupted(ended=last_ended())
    cmd = [str(c) for c in cmd]
    cmd[0] = resolve(cmd[0], env, source)
    try:
        return Process(cmd, cwd=cwd, env=env, stdin=stdin, stdout=stdout, stderr=stderr,
                       timeout=timeout, what=what, text=text)
    except OSError as e:
        raise ToolError(f"{what or Path(cmd[0]).name}: cannot start {cmd[0]}: {e.strerror or e}") from None


def run(cmd, *, cwd=None, env=None, timeout: float | None = None, capture: bool = True,
        stdout=None, stderr=None, source: str | None = None, what: str | None = None,
        input: str | None = None) -> subprocess.CompletedProcess:
    """Run cmd to its end (text output captured unless stdout/stderr are given). A timeout ends the
    process tree and raises ToolTimeout; an interrupt ends it and raises Interrupted."""
    if capture and stdout is None:
        stdout = subprocess.PIPE
    if capture and stderr is None:
        stderr = subprocess.PIPE
    p = start(cmd, cwd=cwd, env=env, stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL,
              stdout=stdout, stderr=stderr, timeout=timeout, source=source, what=what, text=True)
    try:
        if stdout == subprocess.PIPE or stderr == subprocess.PIPE or input is not None:
            try:
                out, err = p.communicate(input, timeout=timeout)
            except ToolTimeout:
                raise
            except subprocess.TimeoutExpired:
                ended = kill_tree(p.pid)
                p.communicate()
                _unregister(p.pid)
                raise ToolTimeout(p.args, timeout, ended, p.what) from None
            _unregister(p.pid)
            if _STOP.is_set():
                raise Interrupted(ended=last_ended())
        else:
            p.wait()
            out = err = None
    except BaseException:
        if p.poll() is None:               # an interrupt in this very thread: end the tree here too
            kill_tree(p.pid)
            p.wait()
        _unregister(p.pid)
        raise
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


# --------------------------------------------------------------------------------- spicelib hook
_tls = threading.local()


class thread_env:
    """`with thread_env(env):` processes that spicelib starts from this thread get env (spicelib's
    run has no env argument)."""

    def __init__(self, env: dict | None):
        self.env = env

    def __enter__(self):
        self.old = getattr(_tls, "env", None)
        _tls.env = self.env

    def __exit__(self, *exc):
        _tls.env = self.old


def spicelib_run_function(command, timeout=None, stdout=None, stderr=None, cwd=None):
    """Drop-in for spicelib.sim.simulator.run_function: same arguments and return (exit code),
    but the process goes through this runner."""
    p = start(command, cwd=cwd, env=getattr(_tls, "env", None), stdout=stdout, stderr=stderr,
              timeout=timeout, what="ngspice")
    try:
        return p.wait()
    except BaseException:
        if p.poll() is None:
            kill_tree(p.pid)
            p.wait()
        _unregister(p.pid)
        raise


def hook_spicelib() -> None:
    """Make spicelib's NGspiceSimulator.run start ngspice through this runner."""
    from spicelib.simulators import ngspice_simulator as ng
    if not hasattr(ng, "run_function"):
        raise ZapError("spicelib: ngspice_simulator.run_function not found (spicelib version changed; "
                       "pyproject.toml pins 1.6.4)")
    ng.run_function = _spicelib_dispatch


def _spicelib_dispatch(*a, **k):
    return spicelib_run_function(*a, **k)        # looked up per call (tests replace it)


# ---------------------------------------------------------------------------------- signals
def _on_signal(signum, _frame):
    if _STOP.is_set():                   # a second Ctrl-C while the first one is being handled
        return
    _STOP.set()
    ended = kill_all()
    raise Interrupted(signum, ended)


def install_signal_handlers() -> None:
    """SIGINT and SIGTERM end every registered process tree, then raise Interrupted in the main
    thread (a KeyboardInterrupt) carrying the pids ended."""
    signal.signal(signal.SIGINT, _on_signal)
    signal.signal(signal.SIGTERM, _on_signal)


def describe_ended(pids: list[int]) -> str:
    return (f"ended {len(pids)} tool process(es): pids {', '.join(map(str, pids))}" if pids
            else "no tool process was running")


atexit.register(kill_all, 1.0)


# ---------------------------------------------------------------------------------- versions
_VERSIONS: dict[str, str] = {}
_VERSION_ARGS = {"ngspice": ["-v"], "magic": ["--version"], "netgen": ["-batch", "quit"],
                 "klayout": ["-v"]}


def tool_version(exe: str, env: dict | None = None) -> str:
    """The tool's version line, asked once per process ('missing' when it is not installed)."""
    key = str(exe)
    with _LOCK:
        if key in _VERSIONS:
            return _VERSIONS[key]
    args = _VERSION_ARGS.get(Path(key).name, ["--version"])
    try:
        p = run([key, *args], env=env, timeout=30, what=f"{Path(key).name} version")
        text = (p.stdout or "") + (p.stderr or "")
        lines = [ln.strip(" *\t") for ln in text.splitlines()]
        pick = next((ln for ln in lines if re.search(r"\d+\.\d+|ngspice-\d+", ln)), "")
        v = pick or next((ln for ln in lines if ln), "unknown")
    except ZapError:
        v = "missing"
    with _LOCK:
        _VERSIONS[key] = v[:120]
    return _VERSIONS[key]
