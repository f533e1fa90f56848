import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from .liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "map.tcl"
READING = ROOT / "synth" / "read_min_max.tcl"
DESIGN = ROOT / "tests" / "cases" / "comparator.v"
ERROR_LINE = re.compile(r"^(ERROR|yosys-abc:|ABC:.*(error|cannot|fail))", re.IGNORECASE)
STA_MESSAGE = re.compile(r"^(Warning|Error)\b")


class MappingError(LibertyError):
    pass


def check_mapping(library, work):
    """Map the comparator with one Liberty file; returns the count of each library cell it used."""
    library = Path(library).resolve()
    work = Path(work).resolve()
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"{library}: cannot check that Yosys maps with it, because yosys is not on PATH")
    if not library.is_file():
        raise MappingError(f"{library}: the library is missing, so Yosys cannot map with it")

    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{library.stem}.json"
    log = work / f"{library.stem}.log"
    netlist.unlink(missing_ok=True)

    # abc hangs where TERM is unset or dumb and TMPDIR is long, so yosys gets the short system TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [yosys, "-Q", "-T", "-c", str(SCRIPT), "--", str(DESIGN), str(library), str(netlist)]
    run = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    output = run.stdout + run.stderr
    log.write_text(output)
    if run.returncode != 0:
        lines = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line.strip())]
        quoted = "\n  ".join(lines or output.strip().splitlines()[-5:] or ["(no output)"])
        raise MappingError(f"{library}: Yosys and abc cannot map {DESIGN.name} with it "
                           f"(exit status {run.returncode}, log {log}):\n  {quoted}")
    return mapped_cells(netlist, library)


def mapped_cells(netlist, library):
    """Cell counts of the mapped top module, refusing internal cells, cells the library lacks and an empty netlist."""
    try:
        design = json.loads(Path(netlist).read_text())
        modules = design["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{library}: the mapped netlist {netlist} cannot be read: {error}") from error

    library_cells = {name for name, module in modules.items() if "blackbox" in module.get("attributes", {})}
    tops = [module for module in modules.values() if "top" in module.get("attributes", {})]
    if len(tops) != 1:
        raise MappingError(f"{library}: the mapped netlist {netlist} has {len(tops)} top modules, not one")
    counts = Counter(cell["type"] for cell in tops[0].get("cells", {}).values())
    if not counts:
        raise MappingError(f"{library}: the mapped netlist {netlist} holds no cell")

    internal = sorted(name for name in counts if name.startswith("$"))
    if internal:
        raise MappingError(f"{library}: the mapped netlist still holds the internal cells {', '.join(internal)}")
    foreign = sorted(name for name in counts if name not in library_cells)
    if foreign:
        raise MappingError(f"{library}: the mapped netlist holds {', '.join(foreign)}, which the library lacks")
    return dict(sorted(counts.items()))


def check_reading(base, early, late, work):
    """OpenSTA reads the base library with the early one for minimum and the late one for maximum delays; any
    warning or error fails, quoting OpenSTA's lines."""
    sta = shutil.which("sta")
    paths = {"BASE_LIBERTY": Path(base).resolve(), "EARLY_LIBERTY": Path(early).resolve(),
             "LATE_LIBERTY": Path(late).resolve()}
    if sta is None:
        raise MappingError(f"{paths['EARLY_LIBERTY']}: cannot check that OpenSTA reads it, because sta is not on PATH")
    for path in paths.values():
        if not path.is_file():
            raise MappingError(f"{path}: the library is missing, so OpenSTA cannot read it")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / f"{paths['EARLY_LIBERTY'].stem}.read.log"
    run = subprocess.run([sta, "-no_init", "-exit", str(READING)], cwd=work, capture_output=True, text=True,
                         env=dict(os.environ, **{name: str(path) for name, path in paths.items()}), timeout=600)
    output = run.stdout + run.stderr
    log.write_text(output)
    messages = [line.strip() for line in output.splitlines() if STA_MESSAGE.match(line.strip())]
    if run.returncode != 0 or messages or "jetty-read 3 libraries" not in output:
        quoted = "\n  ".join(messages or output.strip().splitlines()[-3:] or ["(no output)"])
        raise MappingError(f"{paths['EARLY_LIBERTY']} and {paths['LATE_LIBERTY'].name}: OpenSTA does not read them "
                           f"cleanly beside {paths['BASE_LIBERTY'].name} (exit status {run.returncode}, log {log}):"
                           f"\n  {quoted}")
