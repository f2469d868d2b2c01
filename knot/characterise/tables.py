import argparse
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from knot.characterise import specify

CORNERS = ("tt", "ss", "ff")
LIBERTY = "knot_{corner}.lib"

# sg13g2_dfrbp_1 is compared in the kit's library of each corner's supply and temperature
KIT_CELL = "sg13g2_dfrbp_1"
KIT_FOLDER = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
             "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
KIT_GROUPS = {"lu_table_template", "power_lut_template", "operating_conditions"}

# Delays are taken at the index point of this input slew (ns) and load (pF), and
# constraints and pulse widths at the fastest slew on every axis. A table without
# that exact point fails, since an interpolated figure could not be traced to the file.
SLEW = specify.SLEW
LOAD = specify.LOAD
CONSTRAINT_SLEW = 0.0186

POWER_UNITS = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6}

BEGIN = re.compile(r"\.\. begin (\w+) table, written by python -m knot\.characterise\.tables from the Liberty files")
BEGIN_TEXT = ".. begin {} table, written by python -m knot.characterise.tables from the Liberty files"
END_TEXT = ".. end of the {} table"
END = re.compile(r"\.\. end of the (\w+) table")


class TableError(ValueError):
    pass


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    time_scale: float
    load_scale: float
    power_scale: float
    cells: dict


@dataclass(frozen=True)
class Arc:
    pin: str
    related: str
    kind: str
    table: str

    @property
    def slew(self):
        return CONSTRAINT_SLEW if self.table.endswith("_constraint") else SLEW


def attribute_number(group, key, where):
    try:
        return float(group.attributes[key])
    except KeyError:
        raise TableError(f"{where}: no {key}") from None
    except (TypeError, ValueError):
        raise TableError(f"{where}: {key} is not a number") from None


def library(text, source):
    """A Liberty text read with knot.characterise.specify's parser, keeping its supply and temperature."""
    top = specify.parse(text, source)
    unit = top.attributes.get("time_unit")
    if unit not in specify.TIME_UNITS:
        raise TableError(f"{source}: time_unit {unit} is not one of {', '.join(specify.TIME_UNITS)}")
    load_unit = top.attributes.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2 or load_unit[1].lower() not in specify.LOAD_UNITS:
        raise TableError(f"{source}: capacitive_load_unit is missing or not in pf or ff")
    power_unit = top.attributes.get("leakage_power_unit")
    if power_unit not in POWER_UNITS:
        raise TableError(f"{source}: leakage_power_unit {power_unit} is not one of {', '.join(POWER_UNITS)}")

    templates = {group.name: group for kind in ("lu_table_template", "power_lut_template") for group in top.all(kind)}
    cells = {}
    for cell in top.all("cell"):
        for group in cell.walk():
            if group.kind in specify.TABLES:
                group.table = specify.read_table(group, templates, source)
        cells[cell.name] = cell
    return Library(
        name=top.name,
        voltage=attribute_number(top, "nom_voltage", source),
        temperature=attribute_number(top, "nom_temperature", source),
        time_scale=specify.TIME_UNITS[unit],
        load_scale=specify.numbers(load_unit[:1], source)[0] * specify.LOAD_UNITS[load_unit[1].lower()],
        power_scale=POWER_UNITS[power_unit],
        cells=cells,
    )


def statements(text, start, source):
    """The statements directly inside the group whose body begins at start."""
    found, depth, begin = [], 0, start
    for match in re.compile(r'"[^"]*"|[{};]').finditer(text, start):
        mark = match[0]
        if mark == "{":
            depth += 1
        elif mark == "}":
            if depth == 0:
                return found
            depth -= 1
            if depth == 0:
                found.append(text[begin:match.end()])
                begin = match.end()
        elif mark == ";" and depth == 0:
            found.append(text[begin:match.end()])
            begin = match.end()
    raise TableError(f"{source}: the library group is not closed")


def kit_text(text, cell, source):
    """The kit's library cut to its attributes, its templates and the one cell, in a form that
    knot.characterise.specify's parser reads. The kit's wire loads and other cells are dropped."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    head = re.match(r"\s*library\s*\([^()]*\)\s*\{", text)
    if head is None:
        raise TableError(f"{source}: the file holds no library group")
    kept, cells = [head[0]], 0
    for statement in statements(text, head.end(), source):
        opening = re.match(r"\s*(\w+)\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{", statement)
        if opening is None:
            kept.append(statement)
        elif opening[1] in KIT_GROUPS:
            kept.append(statement)
        elif opening[1] == "cell" and opening[2].strip() == cell:
            kept.append(statement)
            cells += 1
    if cells != 1:
        raise TableError(f"{source}: {cells} cells named {cell}, expected one")
    return "".join(kept) + "\n}\n"


def read_kit(path, cell=KIT_CELL):
    path = Path(path)
    return library(kit_text(path.read_text(), cell, path.name), path.name)


def read_ours(path):
    path = Path(path)
    return library(path.read_text(), path.name)


def cell_of(library, name):
    if name not in library.cells:
        raise TableError(f"{library.name} has no cell {name}")
    return library.cells[name]


def pin_of(library, cell, name):
    pins = [pin for pin in cell_of(library, cell).all("pin") if pin.name == name]
    if len(pins) != 1:
        raise TableError(f"{library.name}: {cell} has {len(pins)} pins {name}, expected one")
    return pins[0]


def point(table, library, slew, where):
    """The table's entry at the index point of slew and LOAD on its axes."""
    position = 0
    for kind, index in table.axes:
        target = slew / library.time_scale if kind == "slew" else LOAD / library.load_scale
        matches = [place for place, value in enumerate(index) if math.isclose(value, target, rel_tol=1e-9)]
        if not matches:
            raise TableError(f"{where}: no index point at {specify.number(target)} on its {kind} axis")
        position = position * len(index) + matches[0]
    return table.values[position]


def entry(library, cell, arc):
    """The arc's table entry in ps."""
    where = f"{library.name}: {cell} {arc.kind} from {arc.related} to {arc.pin}"
    timings = [timing for timing in pin_of(library, cell, arc.pin).all("timing")
               if timing.attributes.get("related_pin") == arc.related and timing.attributes.get("timing_type") == arc.kind]
    if len(timings) != 1:
        raise TableError(f"{where}: {len(timings)} timing groups, expected one")
    tables = [group for group in timings[0].groups if group.kind == arc.table]
    if len(tables) != 1:
        raise TableError(f"{where}: {len(tables)} {arc.table} tables, expected one")
    return point(tables[0].table, library, arc.slew, f"{where} {arc.table}") * library.time_scale * 1000


def capacitance(library, cell, pin):
    """The pin's capacitance in fF."""
    group = pin_of(library, cell, pin)
    value = attribute_number(group, "capacitance", f"{library.name}: {cell} pin {pin}")
    return value * library.load_scale * 1000


def literals(when):
    return frozenset(re.sub(r"\s", "", when).split("&")) if when.strip() else frozenset()


def awake(when):
    return "SLEEP" in literals(when)


def asleep(when):
    return "!SLEEP" in literals(when)


def any_state(when):
    return True


def leakage(library, cell, chosen, count):
    """The mean leakage in pW of the cell's states that chosen accepts, of which there must be count."""
    values = []
    for group in cell_of(library, cell).all("leakage_power"):
        if chosen(group.attributes.get("when", "")):
            values.append(attribute_number(group, "value", f"{library.name}: {cell} leakage_power line {group.line}"))
    if len(values) != count:
        raise TableError(f"{library.name}: {cell} has {len(values)} leakage states of the kind asked for, expected {count}")
    return statistics.mean(values) * library.power_scale


def whole(value):
    text = f"{value:.0f}"
    return "0" if text == "-0" else text


def figure(value):
    """Three significant figures, or whole units from 100 up."""
    rounded = float(f"{value:.3g}")
    if abs(rounded) >= 100:
        return whole(value)
    if rounded == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{decimals}f}"


def joined(values, shown):
    return ", ".join(shown(value) for value in values)


def rst_table(header, rows):
    rows = [header, *rows]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows[1:]), rule]


def corner_header(libraries):
    return [f"{corner}, {specify.number(libraries[corner].voltage)} V, {specify.number(libraries[corner].temperature)} C"
            for corner in CORNERS]


TIMING_ROWS = [
    ("CLK to Q rising", [Arc("Q", "CLK", "rising_edge", "cell_rise")], True),
    ("CLK to Q falling", [Arc("Q", "CLK", "rising_edge", "cell_fall")], True),
    ("Q rising and falling transition",
     [Arc("Q", "CLK", "rising_edge", "rise_transition"), Arc("Q", "CLK", "rising_edge", "fall_transition")], True),
    ("setup of D rising, falling",
     [Arc("D", "CLK", "setup_rising", "rise_constraint"), Arc("D", "CLK", "setup_rising", "fall_constraint")], True),
    ("hold of D rising, falling",
     [Arc("D", "CLK", "hold_rising", "rise_constraint"), Arc("D", "CLK", "hold_rising", "fall_constraint")], True),
    ("CLK pulse high, low",
     [Arc("CLK", "CLK", "min_pulse_width", "rise_constraint"), Arc("CLK", "CLK", "min_pulse_width", "fall_constraint")],
     True),
    ("SLEEP to Q enable, Q rising, falling",
     [Arc("Q", "SLEEP", "three_state_enable", "cell_rise"), Arc("Q", "SLEEP", "three_state_enable", "cell_fall")],
     False),
    ("SLEEP to Q disable, from Q low, high",
     [Arc("Q", "SLEEP", "three_state_disable", "cell_rise"), Arc("Q", "SLEEP", "three_state_disable", "cell_fall")],
     False),
    ("recovery and removal of SLEEP",
     [Arc("SLEEP", "CLK", "recovery_rising", "rise_constraint"), Arc("SLEEP", "CLK", "removal_falling", "fall_constraint")],
     False),
]


def flip_flop_timing(sources, cell, other, other_has_sleep):
    """Timing of a retention flip-flop, with other's figures in parentheses where other has them."""
    rows = []
    for label, arcs, shared in TIMING_ROWS:
        row = [label]
        for corner in CORNERS:
            text = joined([entry(sources.ours[corner], cell, arc) for arc in arcs], whole)
            if shared or other_has_sleep:
                theirs = sources.library_of(other, corner)
                text += f" ({joined([entry(theirs, other, arc) for arc in arcs], whole)})"
            row.append(text)
        rows.append(row)
    return rst_table(["Entry (ps)", *corner_header(sources.ours)], rows)


def flip_flop_pins(sources, cell, other, other_has_sleep):
    """Pin capacitance and leakage of a retention flip-flop, with other's in parentheses where other has them,
    and the ratios of other's leakage to the cell's."""
    kit = not other_has_sleep
    rows = []
    for pin, label in (("CLK", "CLK (fF)"), ("D", "D (fF)"), ("SLEEP", "SLEEP (fF)"), ("Q", "Q with the driver off (fF)")):
        row = [label]
        for corner in CORNERS:
            text = figure(capacitance(sources.ours[corner], cell, pin))
            if pin in ("CLK", "D") or not kit:
                text += f" ({figure(capacitance(sources.library_of(other, corner), other, pin))})"
            row.append(text)
        rows.append(row)

    awake_row = ["leakage awake, mean of 8 states (pW)"]
    sleep_row = ["leakage in sleep, mean of 4 states (pW)"]
    ratio_row = []
    for corner in CORNERS:
        ours, theirs = sources.ours[corner], sources.library_of(other, corner)
        cell_awake, cell_sleep = leakage(ours, cell, awake, 8), leakage(ours, cell, asleep, 4)
        if kit:
            other_awake = leakage(theirs, other, any_state, 12)
            awake_row.append(f"{figure(cell_awake)} ({figure(other_awake)})")
            sleep_row.append(figure(cell_sleep))
            ratio_row.append(figure(other_awake / cell_sleep))
        else:
            other_awake, other_sleep = leakage(theirs, other, awake, 8), leakage(theirs, other, asleep, 4)
            awake_row.append(f"{figure(cell_awake)} ({figure(other_awake)})")
            sleep_row.append(f"{figure(cell_sleep)} ({figure(other_sleep)})")
            ratio_row.append(f"{figure(cell_awake / other_awake)}, {figure(cell_sleep / other_sleep)}")
    rows += [awake_row, sleep_row]
    if kit:
        rows.append([f"{other} awake over {cell} in sleep", *ratio_row])
    else:
        rows.append([f"{cell} over {other}, awake and in sleep", *ratio_row])
    return rst_table(["Pin capacitance and leakage", *corner_header(sources.ours)], rows)


def voter(sources):
    cell, rows = "knot_maj3_1", []
    for pin in ("A", "B", "C"):
        arcs = [Arc("X", pin, "combinational", "cell_rise"), Arc("X", pin, "combinational", "cell_fall")]
        rows.append([f"{pin} to X, rising and falling (ps)",
                     *(joined([entry(sources.ours[corner], cell, arc) for arc in arcs], whole) for corner in CORNERS)])
    rows.append(["capacitance of A, B, C (fF)",
                 *(joined([capacitance(sources.ours[corner], cell, pin) for pin in "ABC"], figure) for corner in CORNERS)])
    rows.append(["leakage, mean of 8 states (pW)",
                 *(figure(leakage(sources.ours[corner], cell, any_state, 8)) for corner in CORNERS)])
    return rst_table(["Entry", *corner_header(sources.ours)], rows)


def footer(sources):
    cell = "knot_footer_w8"
    rows = [
        ["SLEEP capacitance (fF)", *(figure(capacitance(sources.ours[corner], cell, "SLEEP")) for corner in CORNERS)],
        ["leakage with SLEEP low (pW)",
         *(figure(leakage(sources.ours[corner], cell, lambda when: literals(when) == {"!SLEEP"}, 1))
           for corner in CORNERS)],
    ]
    return rst_table(["Entry", *corner_header(sources.ours)], rows)


PAGES = {
    "knot_rdff_1": {
        "timing": lambda sources: flip_flop_timing(sources, "knot_rdff_1", KIT_CELL, False),
        "pins": lambda sources: flip_flop_pins(sources, "knot_rdff_1", KIT_CELL, False),
    },
    "knot_tmrdff_1": {
        "timing": lambda sources: flip_flop_timing(sources, "knot_tmrdff_1", "knot_rdff_1", True),
        "pins": lambda sources: flip_flop_pins(sources, "knot_tmrdff_1", "knot_rdff_1", True),
    },
    "knot_maj3_1": {"liberty": voter},
    "knot_footer_w8": {"liberty": footer},
}


def conditions(library):
    return f"{specify.number(library.voltage)} V and {specify.number(library.temperature)} C"


class Sources:
    """Our Liberty files and the kit's, each read once and only when a table needs it."""

    def __init__(self, liberty, kit):
        self.ours = {corner: read_ours(Path(liberty) / LIBERTY.format(corner=corner)) for corner in CORNERS}
        self.kit_folder = kit
        self.kit = {}

    def library_of(self, cell, corner):
        if cell != KIT_CELL:
            return self.ours[corner]
        if corner not in self.kit:
            if self.kit_folder is None:
                raise TableError("PDK_ROOT is not set, so the kit's libraries cannot be read")
            kit = read_kit(Path(self.kit_folder) / KIT_FILES[corner])
            ours = self.ours[corner]
            if (kit.voltage, kit.temperature) != (ours.voltage, ours.temperature):
                raise TableError(f"{kit.name} is at {conditions(kit)}, {ours.name} at {conditions(ours)}")
            self.kit[corner] = kit
        return self.kit[corner]


def update(text, blocks, sources, source):
    """The page's text with each marked table written again, and the count of tables."""
    lines = text.splitlines(keepends=True)
    out, seen, index = [], [], 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        begin, end = BEGIN.fullmatch(line.rstrip("\n")), END.fullmatch(line.rstrip("\n"))
        if end:
            raise TableError(f"{source}:{index + 1}: the end of the {end[1]} table has no beginning")
        if begin is None:
            index += 1
            continue
        name = begin[1]
        if name not in blocks:
            raise TableError(f"{source}:{index + 1}: knot.characterise.tables writes no {name} table on this page")
        if name in seen:
            raise TableError(f"{source}:{index + 1}: a second {name} table")
        closing = [row for row in range(index + 1, len(lines)) if END.fullmatch(lines[row].rstrip("\n"))
                   or BEGIN.fullmatch(lines[row].rstrip("\n"))]
        if not closing or lines[closing[0]].rstrip("\n") != END_TEXT.format(name):
            raise TableError(f"{source}:{index + 1}: the {name} table has no end marker of its own")
        out += ["\n", *(row + "\n" for row in blocks[name](sources)), "\n", lines[closing[0]]]
        seen.append(name)
        index = closing[0] + 1
    missing = [name for name in blocks if name not in seen]
    if missing:
        raise TableError(f"{source}: no markers for the {', '.join(missing)} table")
    return "".join(out), len(seen)


def pages(folder):
    folder = Path(folder)
    found = {name: folder / f"{name}.rst" for name in PAGES}
    absent = [str(path) for path in found.values() if not path.is_file()]
    if absent:
        raise TableError(f"no page {', '.join(absent)}")
    return found


def generate(folder, liberty, kit):
    """Every page's text with its tables written from the Liberty files. Nothing is returned
    unless every page and every library was read."""
    sources = Sources(liberty, kit)
    return {path: update(path.read_text(), PAGES[name], sources, str(path)) for name, path in pages(folder).items()}


def kit_default():
    root = os.environ.get("PDK_ROOT")
    return Path(root) / KIT_FOLDER if root else None


def tables(count):
    return f"{count} table" if count == 1 else f"{count} tables"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m knot.characterise.tables",
                                     description="Writes the Liberty tables of the cell pages from the Liberty files.")
    parser.add_argument("pages", type=Path, help="folder of the cell pages, doc/cells")
    parser.add_argument("--liberty", type=Path, default=Path("lib"),
                        help="folder of knot_tt.lib, knot_ss.lib and knot_ff.lib")
    parser.add_argument("--kit", type=Path, default=None,
                        help="folder of the kit's standard-cell Liberty files, by default under PDK_ROOT")
    parser.add_argument("--check", action="store_true", help="compare the pages with their tables and write nothing")
    args = parser.parse_args(argv)
    try:
        results = generate(args.pages, args.liberty, args.kit or kit_default())
    except (OSError, ValueError) as error:
        print(f"knot.characterise.tables: {error}", file=sys.stderr)
        return 1

    if args.check:
        stale = [path for path, (text, _) in results.items() if path.read_text() != text]
        for path in stale:
            print(f"{path}: the tables differ from the Liberty files", file=sys.stderr)
        if stale:
            return 1
        for path, (_, count) in results.items():
            print(f"{path}: {tables(count)} equal to those of the Liberty files")
        return 0

    for path, (text, count) in results.items():
        specify.write_whole(path, text)
        print(f"{path}: {tables(count)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
