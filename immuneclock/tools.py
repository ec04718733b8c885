"""Running the tools: Magic, netgen, ngspice, the kit's run_drc.py.

Every tool is looked up on PATH; a missing tool, a non-zero exit or a run past
its step limit raises FlowError (a failure, never a pass)."""
from __future__ import annotations

import contextlib
import os
import shutil
import subprocess
import threading
from pathlib import Path

from .spec import FlowError, kit_file, kit_root

# Limits by count, not by the clock, are preferred; these are only a guard
# against a hung tool (a hang is a failure).
HANG_GUARD_S = 1800

# CPU accounting: the CPU seconds (user + system) of every tool process, each
# added to the flow task that ran it (cpu_scope), for the CI cost table. A tool's
# own children (KLayout under run_drc.py) are in its figure once it has waited
# for them, which every tool here does.
_SCOPE = threading.local()
_CPU_LOCK = threading.Lock()
_CPU: dict[str, float] = {}


@contextlib.contextmanager
def cpu_scope(name: str):
    """Tool processes started in this thread inside the block count for `name`."""
    prev = getattr(_SCOPE, "name", None)
    _SCOPE.name = name
    try:
        yield
    finally:
        _SCOPE.name = prev


def tool_cpu(name: str) -> float:
    """CPU seconds of the tool processes counted for `name` so far."""
    with _CPU_LOCK:
        return _CPU.get(name, 0.0)


def _count_cpu(seconds: float) -> None:
    name = getattr(_SCOPE, "name", None)
    if name is None:
        return
    with _CPU_LOCK:
        _CPU[name] = _CPU.get(name, 0.0) + seconds


class _Popen(subprocess.Popen):
    """Popen that reaps its child with os.wait4, keeping the child's resource
    usage (children that the child waited for included)."""
    cpu_s = None

    def _try_wait(self, wait_flags):
        try:
            pid, sts, ru = os.wait4(self.pid, wait_flags)
        except ChildProcessError:
            return (self.pid, 0)
        if pid == self.pid:
            self.cpu_s = ru.ru_utime + ru.ru_stime
        return (pid, sts)


def _run_counted(cmd, timeout, **kw) -> subprocess.CompletedProcess:
    with _Popen(cmd, **kw) as p:
        try:
            out, err = p.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            p.kill()
            p.communicate()
            raise
        finally:
            if p.cpu_s is None:
                p.wait()
            _count_cpu(p.cpu_s or 0.0)
        return subprocess.CompletedProcess(p.args, p.returncode, out, err)


def which(tool: str) -> str:
    p = shutil.which(tool)
    if not p:
        raise FlowError(f"tool not found on PATH: {tool}")
    return p


def run(cmd: list[str], cwd: Path, log: Path | None = None, env: dict | None = None,
        check: bool = True, stdin_devnull: bool = True) -> subprocess.CompletedProcess:
    which(cmd[0])
    e = dict(os.environ)
    if env:
        e.update(env)
    try:
        cp = _run_counted(cmd, HANG_GUARD_S, cwd=cwd, env=e, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True,
                          stdin=subprocess.DEVNULL if stdin_devnull else None)
    except subprocess.TimeoutExpired as exc:
        raise FlowError(f"{cmd[0]} hung past its guard in {cwd}") from exc
    if log:
        log.write_text(cp.stdout + "\n--- stderr ---\n" + cp.stderr)
    if check and cp.returncode != 0:
        tail = (cp.stderr or cp.stdout).strip().splitlines()[-5:]
        raise FlowError(f"{cmd[0]} exited {cp.returncode} in {cwd}: " + " | ".join(tail))
    return cp


def magic(script: Path, cwd: Path, log: Path | None = None) -> subprocess.CompletedProcess:
    """Magic in batch. The script must wrap its body in catch and 'quit 1' on error
    (Magic exits 0 on an uncaught Tcl error)."""
    rc = kit_file("libs.tech/magic/ihp-sg13g2.magicrc")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd, log)


def ngspice_env() -> dict:
    kit_root()
    return {"PDK": "ihp-sg13g2", "OMP_THREAD_LIMIT": "1"}


def prepare_spice_dir(d: Path) -> None:
    """Copy the kit's .spiceinit beside a deck (it expands $PDK_ROOT/$PDK)."""
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_file("libs.tech/ngspice/.spiceinit"), d / ".spiceinit")


def ngspice(deck: Path, log: Path | None = None, check: bool = True) -> subprocess.CompletedProcess:
    prepare_spice_dir(deck.parent)
    return run(["ngspice", "-b", deck.name], deck.parent, log, env=ngspice_env(), check=check)


def git_commit(repo: Path) -> str:
    """The commit a run is made on: HEAD's short hash, with '+changes' when the
    working tree differs from it (docs/report.md aside)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=repo,
                              capture_output=True, text=True, check=True).stdout.strip()
        st = subprocess.run(["git", "status", "--porcelain"], cwd=repo,
                            capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise FlowError(f"git could not name the commit: {e}") from e
    dirty = [line for line in st.splitlines() if not line.endswith("docs/report.md")]
    return head + ("+changes" if dirty else "")
