"""One ngspice batch run for the command benches: writes the deck and a .spiceinit
(one thread) into its folder, runs it there, keeps its output beside it, and raises
when ngspice fails or prints an error line, so that no figure comes from a failed run."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    """An ngspice run that failed."""


def run_deck(text: str, folder, name: str = "run.sp") -> str:
    """Run the deck `text` as folder/name; return ngspice's standard output. Its whole
    output is kept in folder/<name without .sp>.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                       text=True)
    log = folder / (Path(name).stem + ".log")
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^(Error|ERROR)", r.stdout + r.stderr, re.M):
        raise SpiceError(f"ngspice failed (exit {r.returncode}); see {log}")
    return r.stdout
