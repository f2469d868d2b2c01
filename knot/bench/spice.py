import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

# The kit's own .spiceinit builds its paths from PDK, which names another kit
# on these machines. This one names ihp-sg13g2 under PDK_ROOT and leaves the
# variable for ngspice to expand.
SPICEINIT = """set num_threads=1
setcs sourcepath = ( $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""

# source stepping is ngspice's last fallback for an operating point, and after it fails ngspice
# still prints the values of its last iterate
ERRORS = re.compile(r"error|failed!|IC on non-existent node|timestep too small|singular matrix|"
                    r"source stepping failed", re.I)


class SpiceError(Exception):
    pass


class UnsetError(SpiceError):
    pass


@dataclass(frozen=True)
class Signoff:
    header: str
    netlist: str
    folder: Path
    vdd: float
    corner: str
    temp: str
    models: str
    seed: str = ""


SIGNOFF_SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SpiceError(f"not a finite number: {text!r}")
    return value


def run(folder, deck_name, deck_text, recovered=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck_name).write_text(deck_text)
    environment = {key: value for key, value in os.environ.items() if key != "PDK"}
    environment["OMP_NUM_THREADS"] = "1"
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace").replace("\r", "\n")
    if status != 0:
        raise SpiceError(f"ngspice exited with {status}, log in {log}")

    # an .ic on a missing net is only a warning in ngspice, and the run would start from the wrong state
    for line in text.splitlines():
        if ERRORS.search(line) and "Reference value" not in line:
            if any(line.strip().startswith(warning) for warning in recovered) and "stepping completed" in text:
                continue
            raise SpiceError(f"ngspice reported '{line.strip()}', log in {log}")
    return text


def operating_point(measured):
    """The control block that runs an operating point and prints the measured values for read_values."""
    return [
        ".control",
        "set num_threads=1",
        "option numdgt=7",
        "op",
        "print " + " ".join(measured) + " > values.txt",
        ".endc",
        ".end",
        "",
    ]


def transient(step, end, largest_step, table, signals):
    """The control block that runs a transient and writes the signals to a table for read_table."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"tran {step} {end} 0 {largest_step}",
        f"wrdata {table} " + " ".join(signals),
        ".endc",
        ".end",
        "",
    ]


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time"] + list(names):
        raise SpiceError(f"{path} has columns {header}, expected {['time'] + list(names)}")
    columns = [[] for _ in header]
    for number_of_line, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SpiceError(f"{path} line {number_of_line} has {len(words)} columns, expected {len(header)}")
        for column, word in zip(columns, words):
            column.append(number(word))
    if len(columns[0]) < 2:
        raise SpiceError(f"{path} holds fewer than two time points")
    # ngspice writes a time twice where two breakpoints meet, so only a step back is refused
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise SpiceError(f"{path} has times that go back")
    return {name: column for name, column in zip(header, columns)}


def lib_sections(header, thin, thick):
    out = []
    found = {"cornerMOSlv.lib": False, "cornerMOShv.lib": False}
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = Path(words[1]).name
            if library in found:
                if found[library]:
                    raise SpiceError(f"the header loads {library} twice")
                found[library] = True
                suffix = "_mismatch" if words[2].endswith("_mismatch") else ""
                section = thin if library == "cornerMOSlv.lib" else thick
                line = f"{words[0]} {words[1]} mos_{section}{suffix}"
        out.append(line)
    missing = [library for library, seen in found.items() if not seen]
    if missing:
        raise SpiceError(f"the header does not load {', '.join(missing)}")
    return "\n".join(out) + "\n"


def read_values(path, names):
    """The 'name = number' lines that ngspice's print writes for an operating point."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    values = {}
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise SpiceError(f"{path} line {number_of_line} is not 'name = number': {line.strip()!r}")
        if words[0] in values:
            raise SpiceError(f"{path} gives {words[0]} twice")
        values[words[0]] = number(words[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{path} lacks {', '.join(missing)}")
    return values


def subcircuit(netlist, cell):
    """The ports of a subcircuit in order, and every net that its devices and parasitics touch, lower case."""
    ports, nets = None, set()
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "XxMm":
            nets.update(word.lower() for word in words[1:5])
        elif words[0][0] in "CcRr":
            nets.update(word.lower() for word in words[1:3])
    if ports is None:
        raise SpiceError(f"the netlist holds no subcircuit {cell}")
    return ports, nets | {port.lower() for port in ports}


def copies(nets, name):
    """The nets called name, or name and a copy's letter as in memorynode2a of knot_tmrdff_1, in order."""
    return sorted(net for net in nets
                  if net == name or len(net) == len(name) + 1 and net.startswith(name) and net[-1] in "abc")


def signoff_environment(bench, optional=()):
    """What signoff passes a command bench. Every one of SIGNOFF_SETTINGS must be set unless optional names it.

    An unset SIGNOFF_DIR means a run outside signoff, in build/runs/BENCH. SIGNOFF_TEMP, SIGNOFF_CORNER and
    SIGNOFF_MODELS stay text, as the benches print them."""
    missing = [name for name in SIGNOFF_SETTINGS if name not in optional and not os.environ.get(name)]
    if missing:
        raise UnsetError(f"{', '.join(missing)} not set")

    return Signoff(
        header=Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        folder=Path(os.environ.get("SIGNOFF_DIR") or f"build/runs/{bench}"),
        vdd=number(os.environ["SIGNOFF_VDD"]),
        corner=os.environ.get("SIGNOFF_CORNER", "unset"),
        temp=os.environ.get("SIGNOFF_TEMP", "unset"),
        models=os.environ.get("SIGNOFF_MODELS", ""),
        seed=os.environ.get("SIGNOFF_SEED", ""),
    )


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cell_entry(config, cell):
    """The [[cell]] entry of a signoff configuration that names the cell.

    A cell with both SLEEP and VGND pins must have one, since its VGND bias and fixture are there.
    Any other cell may go without and gets an empty entry, so a gated cell without SLEEP keeps
    VGND at 0 V."""
    settings = tomllib.loads(Path(config).read_text())
    for entry in settings.get("cell", []):
        if entry.get("name") == cell:
            return entry

    # the ports come from the library's schematic, whose path is relative to the project's root
    pattern = settings.get("library", {}).get("schematic")
    if not pattern:
        raise SpiceError(f"{config} has no [[cell]] entry for {cell} and no schematic that shows "
                         f"whether {cell} needs one")
    schematic = Path(pattern.replace("{cell}", cell))
    if not schematic.is_file():
        raise SpiceError(f"{config} has no [[cell]] entry for {cell}, and {cell}'s schematic {schematic} "
                         f"does not exist")
    ports, _ = subcircuit(schematic.read_text(), cell)
    if "SLEEP" in ports and "VGND" in ports:
        raise SpiceError(f"{config} has no [[cell]] entry for {cell}, which has SLEEP and VGND pins "
                         f"and needs its VGND bias and fixture there")
    return {}
