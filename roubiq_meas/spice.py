"""One ngspice batch run for the command benches: writes the deck and a .spiceinit
(one thread, unless told otherwise) into its folder, runs it there, keeps its output
beside it, and raises when ngspice fails or prints an error line, so that no figure
comes from a failed run."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    """An ngspice run that failed."""


def run_deck(text: str, folder, name: str = "run.sp",
             init: tuple | None = ("set num_threads=1",)) -> str:
    """Run the deck `text` as folder/name; return ngspice's standard output. Its whole
    output is kept in folder/<name without .sp>.log. `init` is the .spiceinit written
    beside it (ngspice reads the one in its folder first); with init=None none is
    written, and ngspice reads the one of its environment ($SPICE_USERINIT_DIR: under
    signoff, the configuration's [spice] init and osdi)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    if init is None:
        (folder / ".spiceinit").unlink(missing_ok=True)
    else:
        (folder / ".spiceinit").write_text("".join(f"{ln}\n" for ln in init))
    r = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                       text=True)
    log = folder / (Path(name).stem + ".log")
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^(Error|ERROR)", r.stdout + r.stderr, re.M):
        raise SpiceError(f"ngspice failed (exit {r.returncode}); see {log}")
    return r.stdout


def command_env() -> tuple:
    """(run folder, header, netlist) that signoff gives a command bench: $SIGNOFF_DIR,
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Raises SpiceError when one is not set."""
    import os
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as e:
        raise SpiceError(f"{e.args[0]} is not set: run under signoff") from None


def logical_lines(text: str) -> list:
    """Netlist lines with '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def fixture_text(fixture, netlist) -> str:
    """The bench fixture for a command bench's own deck: its includes made absolute,
    less the include of any SPICE level (spice/*.spice) whose subcircuit the netlist
    that signoff simulates already defines (a drawn block's extraction), so that no
    subcircuit is defined twice."""
    fixture = Path(fixture)
    defined = {m.group(1).lower() for m in re.finditer(
        r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}
    out = []
    for ln in fixture.read_text().splitlines():
        m = re.match(r"\.include\s+(\S+)", ln, re.I)
        if m:
            inc = (fixture.parent / m.group(1)).resolve()
            subs = {s.group(1).lower() for s in re.finditer(
                r"^\.subckt\s+(\S+)", inc.read_text(), re.I | re.M)}
            if subs and subs <= defined:
                out.append(f"* {inc.name}: its subcircuits come from the simulated netlist")
                continue
            ln = f".include {inc}"
        out.append(ln)
    return "\n".join(out) + "\n"


def macro_deck(title: str, header, netlist, fixture, commands: str) -> str:
    """A command bench's deck of the whole macro at the corner that signoff sets: the
    header and netlist that signoff gives, the bench fixture (fixture_text), PD low and
    the input source at REF, an operating point that must show the macro on (VDD current
    of 100 uA or more, else the run ends with an error), then the commands."""
    return f"""* ROUBIQ {title}
.include {header}
.include {netlist}
{fixture_text(fixture, netlist)}
Vdd VDD 0 {{vdd}}
Vpd PD 0 0
Vin VINS REF 0
.control
op
if -i(vdd) < 100e-6
  echo "ERROR: the macro is off at its operating point"
  quit 1
end
{commands}
.endc
.end
"""
