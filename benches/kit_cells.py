"""The kit's standard cells as Magic extracts them from their layouts, with each device's junction
areas and perimeters and the cell's own wiring capacitance, in place of the kit's plain netlists,
which carry neither. A cell's ports keep the order of the kit's plain netlist, so the blocks'
netlists instantiate them unchanged. The extraction runs in the bench's own folder; nothing it
writes is kept in the project."""
import os
import pathlib
import re
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
LAYOUTS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "mag"
MAGICRC = KIT / "libs.tech" / "magic" / "sky130A.magicrc"
PREFIX = "sky130_fd_sc_hd__"


class ExtractionError(RuntimeError):
    """A cell that Magic did not extract, or whose ports do not match the kit's netlist."""


def _run_magic(cells, folder):
    script = ["drc off"]
    for cell in cells:
        script += [f"load {LAYOUTS / (cell + '.mag')}",
                   "select top cell",
                   f"extract path {folder}",
                   "extract all",
                   # every wiring capacitance, however small
                   "ext2spice cthresh 0",
                   f"ext2spice -p {folder} -o {folder / (cell + '.spice')}"]
    script.append("quit -noprompt")
    tcl = folder / "extract.tcl"
    tcl.write_text("\n".join(script) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                            cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractionError(f"magic exited with {result.returncode}; see {folder / 'magic.log'}")


def _body(path):
    """Device and capacitor lines of one extracted cell, continuation lines joined, zero
    capacitors and Magic's trailing remarks left out."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*") and not line.lower().startswith((".end", ".subckt")):
            lines.append(line.strip())
    body = []
    for line in lines:
        if line[0] in "Cc":
            words = line.split()
            if len(words) < 4:
                raise ExtractionError(f"{path}: unread capacitor line: {line}")
            value = words[3]
            if re.fullmatch(r"0+(\.0*)?[a-z]*", value):
                continue
            body.append(" ".join(words[:4]))
        elif line[0] in "Xx":
            body.append(line)
        else:
            raise ExtractionError(f"{path}: unread line: {line}")
    return body


def extracted(names, ports, folder):
    """Extracted .subckt blocks for the kit cells in names, in a dict by lower-case name. ports
    maps each name to its port list in the kit's plain netlist."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = sorted(set(names))
    missing = [cell for cell in cells if not (LAYOUTS / f"{cell}.mag").is_file()]
    if missing:
        raise ExtractionError("no layout in the kit for " + ", ".join(missing))
    _run_magic(cells, folder)
    blocks = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise ExtractionError(f"magic wrote no netlist for {cell}; see {folder / 'magic.log'}")
        body = _body(path)
        nodes = {word for line in body for word in line.split()[1:]}
        absent = [port for port in ports[cell] if port not in nodes]
        # a port that no device or capacitor reaches would be a floating pin of the cell
        if absent:
            raise ExtractionError(f"{cell}: ports {', '.join(absent)} not in the extracted netlist")
        if not any(line[0] in "Xx" for line in body):
            raise ExtractionError(f"{cell}: no devices extracted")
        header = f".subckt {cell} {' '.join(ports[cell])}"
        blocks[cell.lower()] = "\n".join([f"* {cell}: extracted from the kit's layout by Magic (ext2spice, cthresh 0)",
                                          header, *body, f".ends {cell}"])
    return blocks


def swap(blocks_in, folder):
    """The (name, block) list of a netlist with every kit cell replaced by its extracted block."""
    ports = {}
    names = []
    for name, block in blocks_in:
        if name.startswith(PREFIX):
            words = block.splitlines()[0].split()
            names.append(words[1])
            ports[words[1]] = words[2:]
    if not names:
        return list(blocks_in)
    extracted_blocks = extracted(names, ports, folder)
    return [(name, extracted_blocks.get(name, block)) for name, block in blocks_in]


def split_subckts(text):
    """SPICE text as (name, block) pairs, names in lower case, and the lines outside any block."""
    blocks, outside, current, name = [], [], None, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current, name = [line], words[1].lower()
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                blocks.append((name, "\n".join(current)))
                current = None
        else:
            outside.append(line)
    if current is not None:
        raise ValueError(f"unterminated .subckt {name}")
    return blocks, outside


def netlist(path_in, path_out, folder):
    """A copy of the netlist at path_in with every kit cell replaced by its extracted block."""
    try:
        blocks, outside = split_subckts(pathlib.Path(path_in).read_text())
    except ValueError as problem:
        raise ExtractionError(f"{path_in}: {problem}") from None
    kept = [line for line in outside if line.strip().lower() != ".end"]
    kept += [block for _, block in swap(blocks, folder)]
    pathlib.Path(path_out).write_text("\n".join(kept) + "\n")
    return pathlib.Path(path_out)


def library(names, path_out, folder):
    """A file of the named kit cells, extracted, with the ports of the kit's plain netlist."""
    plain = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    ports = {}
    for line in plain.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            ports[words[1]] = words[2:]
    missing = [name for name in names if name not in ports]
    if missing:
        raise ExtractionError("not in the kit's netlist: " + ", ".join(missing))
    blocks = extracted(names, ports, folder)
    pathlib.Path(path_out).write_text("\n".join(blocks[name.lower()] for name in sorted(set(names))) + "\n")
    return pathlib.Path(path_out)
