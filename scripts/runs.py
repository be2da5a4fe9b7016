"""Shared steps of the scripts that run benches outside sign-off and record them."""

import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "xo32k.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def fail(script, message):
    sys.exit(f"{script}: {message}")


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)} exited {result.returncode}: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    """Short commit and whether the worktree had changes, for the record of a run.

    The generated records and plots in doc/ bear on no run, so changes there are left out.
    """
    changes = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc")
    return {"commit": git("rev-parse", "--short", "HEAD"), "dirty": bool(changes),
            "date": datetime.date.today().isoformat()}


def commit_text(record):
    return f"{record['commit']}{' with uncommitted changes' if record['dirty'] else ''}"


def drawn_blocks(config=CONFIG):
    """Blocks that the configuration simulates from their layouts: every listed cell once the library has one."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    if library.get("layout"):
        return list(library.get("cells", []))
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def netlist_text(drawn, schematic=False):
    if schematic or not drawn:
        return "every block on its schematic"
    cells = tomllib.loads(CONFIG.read_text()).get("library", {}).get("cells", [])
    if set(cells) <= set(drawn):
        return "every leaf extracted from its layout (capacitance only) and estimated wire loads between the blocks"
    return f"{' and '.join(drawn)} extracted from their layouts and the other blocks on their schematics"


def derived_config(path, extra=""):
    """A copy of the project's configuration with more blocks after it, for runs outside sign-off."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CONFIG.read_text() + extra)
    return path


def simulate(script, config, benches, corners, out, extra=(), cores=1):
    """One signoff sim call into its own folder, its output kept beside it as OUT.log."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", str(out.relative_to(ROOT)), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = out.parent / f"{out.name}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)

    # signoff sim exits 1 when a row is missed at a swept value, which a sweep
    # outside the specification's ranges is there to show. Anything else fails.
    if result.returncode != 0 and (result.returncode != 1 or not missed_rows(result.stdout)):
        fail(script, f"signoff sim exited {result.returncode}, see {log.relative_to(ROOT)}")
    return command, result.stdout


def missed_rows(stdout):
    """The rows that signoff sim reported as not met."""
    return [line for line in stdout.splitlines() if line.startswith("row ") and not re.match(r"row [^,]+, met ", line)]


def figures(folder):
    """Every 'name = number' line that a run's deck and post script printed."""
    found = {}
    logs = [Path(folder) / name for name in ("run.log", "post.log")]
    if not logs[0].exists():
        raise FileNotFoundError(f"no run log in {folder}")
    for path in logs:
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def swept(script, out, bench, corners, parameter, values, suffix=""):
    """Figures of every run of a sweep, keyed by corner and value, from signoff's run folders.

    suffix names the settings of a second --at that every folder carries, such as _drive_1.0.
    """
    found = {}
    for corner in corners:
        for value in values:
            folder = Path(out) / "spec" / bench / f"{corner}_{parameter}_{value}{suffix}"
            try:
                found[corner, value] = figures(folder)
            except FileNotFoundError:
                fail(script, f"no run of {bench} at {corner} with {parameter}={value} in {folder}")
    return found


def figure(script, values, key, name):
    """One figure of one run, which must have been printed."""
    if name not in values[key]:
        fail(script, f"{name} was not printed at {' '.join(map(str, key))}")
    return values[key][name]
