"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from mazer.readings import ReadingError, figures

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix",
                   re.IGNORECASE | re.MULTILINE)


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.process = environ["SIGNOFF_PROCESS"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise SystemExit(f"run under signoff: {error.args[0]} is not set") from error

    def header_at(self, vdd=None, temp=None):
        """The corner's header, with its supply or temperature replaced."""
        return header_with(self.header, vdd=vdd, temp=temp)


def header_with(header, vdd=None, temp=None):
    """A header with its .temp or .param vdd line replaced; the line must be there."""
    swaps = []
    if temp is not None:
        swaps.append((r"^\.temp\b.*$", f".temp {temp}"))
    if vdd is not None:
        swaps.append((r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd}"))
    for pattern, replacement in swaps:
        header, count = re.subn(pattern, replacement, header, flags=re.IGNORECASE | re.MULTILINE)
        if not count:
            raise ReadingError(f"the corner's header has no line matching {pattern}")
    # decks append the netlist after the header, so it ends its last line
    return header if header.endswith("\n") else header + "\n"


def run(folder, name, deck, wanted):
    """Write and run one deck in batch mode, and return the figures it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise ReadingError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return figures(log, wanted)
