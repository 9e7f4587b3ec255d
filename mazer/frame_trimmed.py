"""Frame bench at the production trim code."""

import re

from mazer import spice
from mazer.framedeck import ROOT, inline, production_trim
from mazer.frames import COLUMNS, frame_figures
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


def main():
    corner = spice.Corner()
    result, _ = production_trim(corner)
    print(f"code = {result.code}", flush=True)

    # frame bench at the chosen code
    folder = corner.folder / "frame"
    text = at_code((ROOT / DECK).read_text(), result.code, corner.header_at(), corner.netlist)
    spice.run(folder, "frame", text, [])
    data = table(folder / "frame.txt", COLUMNS)
    for name, value in frame_figures(data, SCHEDULE, corner.vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
