"""Whole-circuit frame runs for the command benches."""

import re
import sys
from pathlib import Path

from mazer import spice
from mazer.frames import held_frames
from mazer.readings import ReadingError, table
from mazer.trim import FULL_SCALE_A, TRIM_CODES, TRIM_TEMP, TRIM_VDD, choose_code

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["v(out)", "v(valid)", "v(clk)"]


def inline(path):
    """A project file's text with $ROOT resolved, as signoff does for decks."""
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


def harness(swaps=()):
    """The bench harness, with each (pattern, line) of swaps replacing exactly one of its lines."""
    text = inline("benches/lib/harness.spice")
    for pattern, line in swaps:
        text, count = re.subn(pattern, lambda match: line, text, flags=re.MULTILINE)
        if count != 1:
            raise ReadingError(f"the harness has {count} lines matching {pattern}, expected one")
    return text


def circuit(corner, code, swaps=(), params="", vdd=None, temp=None):
    """The corner, the cells and the top cell at a trim code, with the harness and the sequencer.

    params holds .param lines that the harness's swapped lines use, and vdd or temp replace
    the corner's own.
    """
    netlist = corner.netlist if corner.netlist.endswith("\n") else corner.netlist + "\n"
    return "".join([spice.header_with(corner.header, vdd=vdd, temp=temp), netlist, inline("cells/mazer_lux.spice"),
                    f".param code={code}\n", params, harness(swaps), inline("benches/lib/sequencer_cosim.spice")])


def control(files, step, done, options=()):
    """A .control block that runs the transient to tstop, writes each {file: columns} and echoes done = 1."""
    saves = []
    for columns in files.values():
        saves.extend(column for column in columns if column not in saves)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"option {option}" for option in options]
    lines += ["save " + " ".join(saves), f"tran 0.2n $&tstop 0 {step}"]
    lines += [f"wrdata {name} " + " ".join(columns) for name, columns in files.items()]
    lines += [f"echo {done} = 1", ".endc", ""]
    return "\n".join(lines)


def photocurrent(schedule):
    """PWL source that sets each frame's current at cycle 10 of its frame."""
    points = ["0 0"]
    level = "0"
    for index, current in enumerate(schedule):
        if index and current != level:
            start = f"tset + {index}*tframe"
            points.append(f"{{{start}}} {level} {{{start} + tedge}} {current}")
            level = current
    return "Ipd vpd in pwl(" + "\n+ ".join(points) + ")\n"


def deck(corner, code, schedule, vdd=None, temp=None, swaps=(), title="Mazer-Lux frames", columns=COLUMNS,
         name="frames"):
    """A frame deck at the corner, with the trim code and one current per frame.

    swaps replace harness lines as harness() does, and the run writes columns to name.txt.
    """
    parts = [
        f"* {title} at code {code}\n",
        circuit(corner, code, swaps, vdd=vdd, temp=temp),
        ".param tset={tcycle8 + 2*tclk}\n.param tframe={32*tclk}\n.param tedge=10n\n",
        photocurrent(schedule),
        f".csparam tstop={{tcycle8 + ({32 * len(schedule)} + 1)*tclk}}\n",
        control({f"{name}.txt": columns}, "0.5n", f"{name}_done", ["reltol=1e-4"]),
        ".end\n",
    ]
    return "".join(parts)


def held(corner, name, code, schedule, vdd=None, temp=None):
    """Run one frame deck and return the held output of every frame after the first."""
    folder = corner.folder / name
    spice.run(folder, name, deck(corner, code, schedule, vdd, temp), ["frames_done"])
    data = table(folder / "frames.txt", COLUMNS)
    supply = corner.vdd if vdd is None else vdd
    frames = held_frames(data["time"], data["v(out)"], data["v(valid)"], data["v(clk)"], supply)
    if len(frames) < len(schedule):
        raise spice.ReadingError(f"{name}: {len(frames)} VALID pulses for {len(schedule)} frames")
    return [frame["held_v"] for frame in frames[1:len(schedule)]]


def production_trim(corner):
    """Read zero and full scale at the trim codes at 27 C and 1.8 V, and choose the code."""
    readings = {}
    for code in TRIM_CODES:
        zero, full = held(corner, f"trim{code}", code, ["0", "0", "1u"], vdd=TRIM_VDD, temp=TRIM_TEMP)
        readings[code] = (zero, full)
        print(f"code {code}: zero {zero:.5f} V, full scale {full:.5f} V", flush=True)
    result = choose_code(readings, FULL_SCALE_A)
    print(f"chosen code {result.code}, predicted {result.predicted_mohm:.4f} MOhm", flush=True)
    return result, readings


def trimmed_bench(label, measure, errors=()):
    """Trim at the corner, print measure(corner, code)'s figures and return the exit status.

    A ReadingError, or one of errors, from the trim or the measurement fails the bench.
    """
    corner = spice.Corner()
    try:
        result, _ = production_trim(corner)
        print(f"code = {result.code}", flush=True)
        found = measure(corner, result.code)
    except (ReadingError, *errors) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
