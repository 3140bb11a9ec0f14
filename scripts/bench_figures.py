"""One bench through signoff sim at one condition, and the figures that its logs hold."""

import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/agofloat.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
BROKEN = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|traceback", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Run:
    figures: dict
    cpu_seconds: float
    folder: Path


def figures(text, source="log"):
    """{name: value} of every 'name = number' line. A name printed twice with two values is an error."""
    found = {}
    for line in text.split("\n"):
        if match := FIGURE.match(line):
            name, value = match[1].lower(), float(match[2])
            if name in found and found[name] != value:
                raise BenchError(f"{source}: {name} is printed as both {found[name]:g} and {value:g}")
            found[name] = value
    return found


def failures(text):
    return [line.strip() for line in text.split("\n") if BROKEN.search(line)]


def read_run(out, bench):
    """Figures of the one run that signoff sim left under OUT/spec/BENCH: the deck's run.log and the post's post.log."""
    runs = sorted(path.parent for path in (Path(out) / "spec" / bench).glob("*/run.log"))
    if len(runs) != 1:
        raise BenchError(f"{out}/spec/{bench} holds {len(runs)} runs, not one")
    folder = runs[0]
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            if name == "run.log":
                raise BenchError(f"{path} is missing")
            continue
        text = path.read_text(errors="replace")
        if broken := failures(text):
            raise BenchError(f"{path}: {broken[0]}")
        for key, value in figures(text, path).items():
            if key in found and found[key] != value:
                raise BenchError(f"{folder}: {key} differs between run.log and post.log")
            found[key] = value
    return found, folder


def simulate(bench, corner, out, at=(), defines=(), minutes=90, config=CONFIG):
    """Runs one bench at one corner on one core; returns its figures and the user CPU time of signoff's children.

    signoff sim exits 1 when a row of the bench misses at a corner outside its own, so the exit code alone does not
    tell a failed simulation; the logs are read either way and every error in them fails the run.
    """
    program = shutil.which("signoff")
    if program is None:
        raise BenchError("signoff is not installed")
    command = [program, "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", "1"]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    for name, value in defines:
        command += ["-D", f"{name}={value}"]

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench} at {corner} ran over {minutes} minutes") from None
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    output = done.stdout + done.stderr
    if done.returncode not in (0, 1) or "SIGNOFF ERROR" in output:
        last = output.strip().split("\n")[-1] if output.strip() else f"exit code {done.returncode}"
        raise BenchError(f"signoff sim {bench} at {corner}: {last}")
    found, folder = read_run(out, bench)
    return Run(found, seconds, folder)
