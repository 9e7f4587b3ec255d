"""Frame bench at the production trim code."""

import re
import sys

from mazer import spice
from mazer.framedeck import ROOT, inline, trimmed_bench
from mazer.frames import COLUMNS, FrameError, frame_figures
from mazer.readings import ReadingError, table

DECK = "benches/frame.sp"
SCHEDULE = ["0", "0", "500n", "1u", "2u", "5u", "10u", "1u"]
CODE = re.compile(r"^\.param\s+code\s*=.*$", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)


def at_code(text, code, header, netlist, read=inline):
    """The frame deck at another trim code, with the corner, the cells and its includes inlined."""
    title, newline, body = text.partition("\n")
    if not newline or not title.startswith("*"):
        raise ReadingError("the frame deck has no title line")
    body, count = CODE.subn(f".param code={code}", body)
    if count != 1:
        raise ReadingError(f"the frame deck sets the code {count} times, expected once")
    body = INCLUDE.sub(lambda match: read(match.group(1)).rstrip("\n"), body)
    if not netlist.endswith("\n"):
        netlist += "\n"
    return f"{title} at code {code}\n{header}{netlist}{body}"


def measure(corner, code):
    """Run the committed frame deck at the code and return the frame bench's figures."""
    folder = corner.folder / "frame"
    text = at_code((ROOT / DECK).read_text(), code, corner.header_at(), corner.netlist)
    spice.run(folder, "frame", text, [])
    return frame_figures(table(folder / "frame.txt", COLUMNS), SCHEDULE, corner.vdd)


def main():
    return trimmed_bench("trimmed frame bench", measure, (FrameError,))


if __name__ == "__main__":
    sys.exit(main())
