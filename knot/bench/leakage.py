import sys
from dataclasses import dataclass
from pathlib import Path

from knot.bench import spice

KIT_NETLIST = Path("build/extracted/sg13g2_dfrbp_1.spice")

BAND = 0.10
STORED = (0, 1)


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: dict
    storage: tuple

    @property
    def storage_nets(self):
        return [net for pair in self.storage for net in pair]

    @property
    def driven(self):
        return ("VDD", "VSS", *self.inputs)

    def sources(self, vdd):
        return {"VDD": vdd, "VSS": 0.0, **{port: level * vdd for port, level in self.inputs.items()}}


# Inputs as shares of VDD. Ports not named here are left open. Each pair of
# storage nets holds the stored value and its complement, by their names in the netlists.
SLEEPING = {"D": 1, "CLK": 0, "SLEEP": 0}
KNOT = Cell("knot_rdff_1", SLEEPING, (("memorynode2", "memorynode1"),))
TRIPLE = Cell("knot_tmrdff_1", SLEEPING, tuple((f"memorynode2{copy}", f"memorynode1{copy}") for copy in "abc"))
KIT = Cell("sg13g2_dfrbp_1", {"D": 1, "CLK": 0, "RESET_B": 1}, (("net5", "net2"),))
RETENTION = {cell.name: cell for cell in (KNOT, TRIPLE)}


def source_name(port):
    return f"v{port.lower()}"


def open_ports(cell, ports):
    return [port for port in ports if port not in cell.driven]


def holding_name(net):
    return f"vhold_{net}"


def measured(cell, ports):
    return [f"i({source_name(port)})" for port in cell.driven] + \
        [f"i({holding_name(node)})" for node in cell.storage_nets] + \
        [f"v(xdut.{node})" for node in cell.storage_nets] + [f"v({port.lower()})" for port in open_ports(cell, ports)]


def storage_levels(cell, stored, vdd):
    return {node: level for true, complement in cell.storage
            for node, level in ((true, stored * vdd), (complement, (1 - stored) * vdd))}


def deck(cell, stored, vdd, netlist):
    ports, nets = spice.subcircuit(netlist, cell.name)
    missing = [node for node in cell.storage_nets if node not in nets]
    if missing:
        raise spice.SpiceError(f"the netlist of {cell.name} has no net {', '.join(missing)}")
    sources = cell.sources(vdd)
    unknown = [port for port in sources if port not in ports]
    if unknown:
        raise spice.SpiceError(f"{cell.name} has no port {', '.join(unknown)}")
    lines = [
        f"{cell.name} standby leakage, stored {stored}",
        ".include header.spice",
        ".include cells.spice",
        "",
        "* supplies and inputs",
    ]
    lines += [f"V{port} {port.lower()} 0 {volts:g}" for port, volts in sources.items()]
    lines += [
        "",
        "* the other ports open",
        f"XDUT {' '.join(port.lower() for port in ports)} {cell.name}",
        "",
        "* The storage is bistable, and ngspice's gmin stepping drops a nodeset, which left a copy of",
        "* knot_tmrdff_1 in the other state at ss and 25 C. Sources hold each storage net at the level",
        "* that the cell drives it to, and their currents show that the cell agrees.",
        *[f"{holding_name(node).upper()} xdut.{node} 0 {level:g}"
          for node, level in storage_levels(cell, stored, vdd).items()],
        "",
        "* floating nets settle through leakage alone and may need more than the default 100 Newton steps",
        ".option itl1=1000",
        "",
        *spice.operating_point(measured(cell, ports)),
    ]
    return "\n".join(lines)


def power(cell, stored, vdd, values):
    """Power from all sources, once the storage is seen to hold the stored value by itself."""
    levels = storage_levels(cell, stored, vdd)
    supply = abs(values[f"i({source_name('VDD')})"])
    for node, level in levels.items():
        held = abs(values[f"i({holding_name(node)})"])
        if held > supply:
            raise spice.SpiceError(f"holding {node} of {cell.name} with {stored} stored takes {held:.4g} A, more "
                                   f"than VDD's {supply:.4g} A, so the cell does not hold that state itself")
        seen = values[f"v(xdut.{node})"]
        if abs(seen - level) > BAND * vdd:
            raise spice.SpiceError(f"{cell.name} {node} settled at {seen:.4g} V with stored {stored}, "
                                   f"not within {BAND:.0%} of VDD of {level:.4g} V")

    # ngspice's source current flows into the positive terminal
    watts = -sum(volts * values[f"i({source_name(port)})"] for port, volts in cell.sources(vdd).items())
    watts -= sum(level * values[f"i({holding_name(node)})"] for node, level in levels.items())
    if watts <= 0:
        raise spice.SpiceError(f"{cell.name} with stored {stored} takes {watts:.4g} W from its sources")
    return watts


def figures(watts, knot=KNOT):
    """watts maps (cell name, stored) to the standby power."""
    out = {}
    for cell in (knot, KIT):
        for stored in STORED:
            out[f"{cell.name}_stored{stored}_pw"] = watts[cell.name, stored] * 1e12
    for stored in STORED:
        out[f"ratio_stored{stored}"] = watts[knot.name, stored] / watts[KIT.name, stored]
    return out


def misses(out, where, knot=KNOT):
    lines = [f"miss: {knot.name} stored{stored} at {where}: {out[f'ratio_stored{stored}']:.3g} times {KIT.name}"
             for stored in STORED if out[f"ratio_stored{stored}"] >= 1]
    return lines or [f"misses: none for {knot.name} at {where}"]


def simulate(cell, stored, vdd, folder, header, netlist):
    run = Path(folder) / f"{cell.name}_stored{stored}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text(netlist)
    spice.run(run, "leakage.sp", deck(cell, stored, vdd, netlist))
    ports, _ = spice.subcircuit(netlist, cell.name)
    values = spice.read_values(run / "values.txt", measured(cell, ports))
    floating = {port: values[f"v({port.lower()})"] for port in open_ports(cell, ports)}
    return power(cell, stored, vdd, values), floating


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RETENTION:
        print("leakage bench: name the retention cell, one of " + ", ".join(RETENTION), file=sys.stderr)
        return 2
    knot = RETENTION[sys.argv[1]]
    try:
        signoff = spice.signoff_environment("leakage", optional=("SIGNOFF_DIR",))
        netlists = {knot.name: signoff.netlist}
        if not KIT_NETLIST.is_file():
            raise spice.SpiceError(f"{KIT_NETLIST} is missing; write it with "
                                   f"'signoff extract signoff/knot.toml {KIT.name}'")
        netlists[KIT.name] = KIT_NETLIST.read_text()
        vdd = signoff.vdd
        where = f"{signoff.corner}, {spice.number(signoff.temp):g} C"
        print(f"# corner {where}, {vdd:g} V")

        watts = {}
        for cell in (knot, KIT):
            for stored in STORED:
                watts[cell.name, stored], floating = simulate(cell, stored, vdd, signoff.folder, signoff.header,
                                                              netlists[cell.name])
                print(f"# {cell.name} stored{stored}: " + ", ".join(
                    f"{port} at {volts:.4g} V" for port, volts in floating.items()))
    except spice.UnsetError as error:
        print(f"leakage bench: {error}", file=sys.stderr)
        return 2
    except (OSError, spice.SpiceError) as error:
        print(f"leakage bench: {error}", file=sys.stderr)
        return 1

    out = figures(watts, knot)
    spice.print_figures(out)
    for line in misses(out, where, knot):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
