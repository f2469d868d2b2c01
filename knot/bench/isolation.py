import math
import sys
from pathlib import Path

from knot.bench import sleep, spice

CELL = "knot_rdff_1"
GATE = "sleep"

# each pass device by the gated net and the retention node that it joins
PASS_DEVICES = {"n1": ("node3", "memorynode1"), "n2": ("slaveout", "memorynode2")}

# the plain thick device of N1's drawn size
REFERENCE = "sg13_hv_nmos w=0.3u l=0.45u"

BAND = 0.10
STORED = (0, 1)

MEASURED = ([f"v(xdut.{retained})" for _, retained in PASS_DEVICES.values()]
            + [f"i(v.xdut.vammeter_{name})" for name in PASS_DEVICES])


def retention_levels(stored, vdd):
    """MemoryNode1 holds the complement of the stored value and MemoryNode2 the value itself."""
    return {"memorynode1": (1 - stored) * vdd, "memorynode2": stored * vdd}


def find_pass_device(lines, gated, retained):
    """Index of the one device line of the cell with its gate on SLEEP between the two nets."""
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] not in "XxMm" or len(words) < 5:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == GATE and {drain, source} == {gated, retained}:
            found.append(index)
    if not inside:
        raise spice.SpiceError(f"the netlist holds no subcircuit {CELL}")
    if len(found) != 1:
        raise spice.SpiceError(f"{len(found)} devices of {CELL} join {gated} and {retained} with the gate on "
                               f"{GATE}, expected one")
    return found[0]


def with_ammeters(netlist):
    """The netlist with a 0 V source between each pass device and the retention node that it faces."""
    lines = netlist.splitlines()
    ammeters = []
    for name, (gated, retained) in PASS_DEVICES.items():
        index = find_pass_device(lines, gated, retained)
        words = lines[index].split()
        terminal = 1 if words[1].lower() == retained else 3
        words[terminal] = f"ammeter_{name}"
        lines[index] = " ".join(words)
        ammeters.append(f"Vammeter_{name} {retained} ammeter_{name} 0")

    # the sources go in just before the cell's own .ends
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == [CELL]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            return "\n".join(lines[:index] + ammeters + lines[index:]) + "\n"
    raise spice.SpiceError(f"the subcircuit {CELL} has no .ends")


def deck(stored, vdd, fixture):
    levels = retention_levels(stored, vdd)
    lines = [
        f"{CELL} isolation bench, stored {stored}",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* sleep with CLK low",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VSLEEP sleep 0 0",
        "VCLK clk 0 0",
        "VD d 0 0",
        "",
        "* cell and the fixture of signoff/knot.toml",
        f"XDUT d clk sleep q vdd vss vgnd {CELL}",
        fixture.strip(),
        "",
        "* each gated net held at the rail opposite the retention node that it faces",
    ]
    for name, (gated, retained) in PASS_DEVICES.items():
        lines.append(f"VHOLD_{name} xdut.{gated} 0 {vdd - levels[retained]}")
    lines += [
        "",
        "* The retention cell is bistable, so the operating point starts from the stored value. VGND and Q",
        "* float in sleep and start at half of VDD. Without that start, or with ngspice's default of 100",
        "* Newton steps, some corners fell back to gmin stepping, which drops the nodeset and at ss and",
        "* 25 C settled in the other state.",
        ".nodeset " + " ".join(f"v(xdut.{node})={level}" for node, level in levels.items())
        + f" v(vgnd)={vdd / 2} v(q)={vdd / 2}",
        ".option itl1=1000",
        "",
        *spice.operating_point(MEASURED),
    ]
    return "\n".join(lines)


def reference_deck(vdd):
    return "\n".join([
        f"plain thick device of N1's drawn size, gate and source at 0 V, drain at {vdd} V",
        ".include header.spice",
        "",
        f"VDRAIN drain 0 {vdd}",
        f"XREFERENCE drain 0 0 0 {REFERENCE}",
        "",
        *spice.operating_point(["i(vdrain)"]),
    ])


def check_held(values, stored, vdd):
    for node, level in retention_levels(stored, vdd).items():
        voltage = values[f"v(xdut.{node})"]
        if not abs(voltage - level) <= BAND * vdd:
            raise spice.SpiceError(f"{node} settled at {voltage:.4g} V with stored {stored}, "
                                   f"not within {BAND:.0%} of VDD of {level:.4g} V")


def positive_current(values, name, sign, what):
    """The value printed under name, times sign, which must be a finite current above zero."""
    if name not in values:
        raise spice.SpiceError(f"the run gives no {name}")
    current = sign * values[name]
    if not (math.isfinite(current) and current > 0):
        raise spice.SpiceError(f"{what} passes {current:.4g} A from its high side to its low side, "
                               "not a finite current above zero")
    return current


def pass_currents(values, stored, vdd):
    """The current through each pass device from its high side to its low side.

    The ammeter reads positive where the retention node that it faces is the high side."""
    levels = retention_levels(stored, vdd)
    return {name: positive_current(values, f"i(v.xdut.vammeter_{name})", 1 if levels[retained] > 0 else -1,
                                   f"{name} with stored {stored}")
            for name, (_, retained) in PASS_DEVICES.items()}


def reference_current(values):
    return positive_current(values, "i(vdrain)", -1, "the reference device")


def simulate(stored, vdd, fixture, folder, header, netlist):
    run = Path(folder) / f"stored{stored}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    spice.run(run, "isolation.sp", deck(stored, vdd, fixture))
    values = spice.read_values(run / "values.txt", MEASURED)
    check_held(values, stored, vdd)
    return pass_currents(values, stored, vdd)


def simulate_reference(vdd, folder, header):
    run = Path(folder) / "reference"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    spice.run(run, "reference.sp", reference_deck(vdd))
    return reference_current(spice.read_values(run / "values.txt", ["i(vdrain)"]))


def figures(currents, reference):
    """currents maps (device, stored) to amperes. Each ratio takes the worse stored value."""
    out = {}
    for name in PASS_DEVICES:
        for stored in STORED:
            out[f"{name}_stored{stored}_pa"] = currents[name, stored] * 1e12
    out["off_reference_pa"] = reference * 1e12
    for name in PASS_DEVICES:
        out[f"{name}_ratio"] = max(currents[name, stored] for stored in STORED) / reference
    return out


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "ammeters":
        Path(sys.argv[3]).parent.mkdir(parents=True, exist_ok=True)
        Path(sys.argv[3]).write_text(with_ammeters(Path(sys.argv[2]).read_text()))
        return 0

    try:
        signoff = spice.signoff_environment("isolation", optional=("SIGNOFF_TEMP",))
        header = sleep.corner_header(signoff.header, signoff.models)
        netlist = with_ammeters(signoff.netlist)
        vdd, folder = signoff.vdd, signoff.folder
        fixture = sleep.fixture_of("signoff/knot.toml")
        print(f"# corner {signoff.corner}, {vdd:g} V, {signoff.temp} C")

        currents = {}
        for stored in STORED:
            for name, current in simulate(stored, vdd, fixture, folder, header, netlist).items():
                currents[name, stored] = current
        reference = simulate_reference(vdd, folder, header)
    except spice.UnsetError as error:
        print(f"isolation bench: {error}", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"isolation bench: {error}", file=sys.stderr)
        return 1

    spice.print_figures(figures(currents, reference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
