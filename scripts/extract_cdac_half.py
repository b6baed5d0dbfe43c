#!/usr/bin/env python3
"""DAC half extraction without Magic's TopMetal1 share over the MIMs"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL = "honsar_cdac_half"
TOP = "top"
SUBSTRATE = "vss"

# GDS layers of the kit
MIM = (36, 0)
MIM_VIA = (129, 0)

MAGIC_RC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Magic's batch extraction, with the style and C-only settings of the sign-off's own
MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell was not read}} }}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {name}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$", re.I)


class ExtractionError(Exception):
    """Anything that the script can't read or can't take out."""


def farads(text):
    """A SPICE value in farads."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ExtractionError(f"unreadable value {text!r}")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def cards(text):
    """Netlist lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def top_to_substrate(text, cell=CELL, top=TOP, substrate=SUBSTRATE):
    """Index and value of each capacitor from top to the substrate in cell's subcircuit."""
    lines = cards(text)
    inside, found, ended = False, [], False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise ExtractionError(f"unexpected subcircuit {' '.join(words[:2])}")
            inside = True
        elif words[0].lower() == ".ends":
            ended = inside
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise ExtractionError(f"unreadable capacitor: {line}")
            if {words[1], words[2]} == {top, substrate}:
                found.append((index, farads(words[3])))
    if not ended:
        raise ExtractionError(f"no complete .subckt {cell}")
    if not found:
        raise ExtractionError(f"no capacitor from {top} to {substrate}")
    return lines, found


def rewrite(text, share, cell=CELL, top=TOP, substrate=SUBSTRATE):
    """Magic's netlist with top's capacitance to the substrate lowered by share (F).

    Transistors get pre_layout=0, as the sign-off's own extraction gives them, since the netlist holds their
    diffusion and wiring already."""
    lines, found = top_to_substrate(text, cell, top, substrate)
    if len(found) > 1:
        raise ExtractionError(f"{len(found)} capacitors from {top} to {substrate}, one expected")
    index, value = found[0]
    if share < 0:
        raise ExtractionError(f"negative share {share * 1e15:.3f} fF")
    if share > value:
        raise ExtractionError(f"share {share * 1e15:.3f} fF above the {value * 1e15:.3f} fF capacitor")
    words = lines[index].split()
    words[3] = f"{(value - share) * 1e15:.6g}f"
    lines[index] = " ".join(words)
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "Xx" and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5] if len(words) > 5 else ""):
            if "pre_layout=" not in line:
                lines[number] = line + " pre_layout=0"
    return "\n".join(lines) + "\n", value


def layer(layout, pair):
    import klayout.db as db
    return layout.find_layer(db.LayerInfo(*pair))


def flat_copies(gds, folder):
    """Flat drawn copy, and the copy in which each MIM reads as plain Metal5."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(CELL):
        raise ExtractionError(f"{gds} has no cell {CELL}")
    cell = layout.cell(CELL)

    # Flatten, without the labels of the device cells
    for index in cell.called_cells():
        for each in layout.layer_indexes():
            layout.cell(index).shapes(each).clear(db.Shapes.STexts)
    cell.flatten(True)
    drawn = folder / "drawn.gds"
    layout.write(str(drawn))

    # Copy with the MIMs as plain Metal5
    # Metal5 already lies under each MIM; the MIM vias go too, since Magic reads them only on a MIM.
    mim = layer(layout, MIM)
    if mim is None or cell.shapes(mim).is_empty():
        raise ExtractionError(f"{gds} has no MIM")
    for pair in (MIM, MIM_VIA):
        index = layer(layout, pair)
        if index is not None:
            cell.shapes(index).clear()
    shielded = folder / "shielded.gds"
    layout.write(str(shielded))
    return drawn, shielded


def magic(gds, folder, name, rc):
    """Magic's flat netlist of gds, from folder."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=CELL, name=name))
    with open(folder / "extract.log", "w") as log:
        return subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)


def finished(folder, name, process):
    code = process.wait()
    log = (folder / "extract.log").read_text(errors="replace")
    netlist = folder / f"{name}.spice"
    if code or "SCRIPT FINISHED" not in log or not netlist.exists():
        raise ExtractionError(f"Magic failed on the {name} copy; see {folder / 'extract.log'}")
    return netlist.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="drawn half, build/layout/honsar_cdac_half.gds")
    parser.add_argument("output", type=Path, help="netlist to write, build/extracted_own/honsar_cdac_half.spice")
    arguments = parser.parse_args()

    try:
        # Tools and files
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise ExtractionError("PDK_ROOT is not set")
        rc = Path(kit) / MAGIC_RC
        for path in (arguments.gds, rc):
            if not path.is_file():
                raise ExtractionError(f"no file {path}")
        if not shutil.which("magic"):
            raise ExtractionError("magic is not on the PATH")
        try:
            import klayout.db  # noqa: F401
        except ImportError:
            raise ExtractionError("this Python has no klayout module; run it with PYTHON_EXE")

        work = arguments.output.parent / CELL
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        # Flat copies
        print(f"extract_cdac_half: reading {arguments.gds}")
        drawn, shielded = flat_copies(arguments.gds, work)

        # Both extractions at once
        print("extract_cdac_half: extracting the drawn copy and the copy with MIMs as Metal5", flush=True)
        runs = {name: (work / name, magic(path, work / name, name, rc)) for name, path in
                (("drawn", drawn), ("shielded", shielded))}
        texts = {name: finished(folder, name, process) for name, (folder, process) in runs.items()}
        drawn_c = sum(value for _, value in top_to_substrate(texts["drawn"])[1])
        shielded_c = sum(value for _, value in top_to_substrate(texts["shielded"])[1])
        print(f"extract_cdac_half: {TOP} to {SUBSTRATE}, drawn {drawn_c * 1e15:.3f} fF, "
              f"MIMs as Metal5 {shielded_c * 1e15:.3f} fF")

        # Share that Metal5 would shield and the MIM does not
        share = drawn_c - shielded_c
        text, value = rewrite(texts["drawn"], share)
        print(f"extract_cdac_half: took {share * 1e15:.3f} fF of {value * 1e15:.3f} fF out "
              f"({100 * share / value:.1f}%), {(value - share) * 1e15:.3f} fF left")

        header = (f"* {CELL}, extracted by Magic, less TopMetal1's share to the substrate over the MIMs\n"
                  f"* {TOP} to {SUBSTRATE}: {value * 1e15:.3f} fF less {share * 1e15:.3f} fF, the difference from "
                  f"a copy with each MIM as plain Metal5\n")
        arguments.output.write_text(header + text)
        print(f"extract_cdac_half: wrote {arguments.output}")
    except ExtractionError as problem:
        print(f"extract_cdac_half: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
