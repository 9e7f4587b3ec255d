"""Whole-circuit frame runs for the command benches."""

from pathlib import Path

from mazer import spice
from mazer.frames import held_frames
from mazer.readings import table
from mazer.trim import FULL_SCALE_A, TRIM_CODES, TRIM_TEMP, TRIM_VDD, choose_code

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["v(out)", "v(valid)", "v(clk)"]


def inline(path):
    """A project file's text with $ROOT resolved, as signoff does for decks."""
    return (ROOT / path).read_text().replace("$ROOT", str(ROOT))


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


def deck(corner, code, schedule, vdd=None, temp=None):
    """A frame deck at the corner, with the trim code and one current per frame."""
    parts = [
        f"* Mazer-Lux frames at code {code}\n",
        corner.header_at(vdd=vdd, temp=temp),
        corner.netlist,
        inline("cells/mazer_lux.spice"),
        f".param code={code}\n",
        inline("benches/lib/harness.spice"),
        inline("benches/lib/sequencer_cosim.spice"),
        ".param tset={tcycle8 + 2*tclk}\n.param tframe={32*tclk}\n.param tedge=10n\n",
        photocurrent(schedule),
        f".csparam tstop={{tcycle8 + ({32 * len(schedule)} + 1)*tclk}}\n",
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n",
        "option reltol=1e-4\n",
        "save " + " ".join(COLUMNS) + "\n",
        "tran 0.2n $&tstop 0 0.5n\n",
        "wrdata frames.txt " + " ".join(COLUMNS) + "\n",
        "echo frames_done = 1\n.endc\n.end\n",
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
