import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from knot.bench import spice
from knot.characterise.measure import MeasureError, read

# signoff's own transient options, so that its re-simulation sees the same numerics
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.23e-10"
STEP = 1e-10
LARGEST_STEP = 1e-9

# conditioning edges, as full swings
SETUP_RAMP = 0.1632e-9


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(config):
    found = []
    for corner in tomllib.loads(Path(config).read_text()).get("corner", []):
        found.append(Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])))
    if not found:
        raise MeasureError(f"{config} has no [[corner]]")
    return found


def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (models / "cornerMOSlv.lib").is_file():
        raise MeasureError(f"no ihp-sg13g2 models under {models}")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def ports_of(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MeasureError(f"{netlist} holds no subcircuit {cell}")


class Wave:
    """A piecewise-linear source whose edges are placed by their 50 % points."""

    def __init__(self, value):
        self.points = [(0.0, value)]

    @property
    def value(self):
        return self.points[-1][1]

    def edge(self, at, value, ramp=SETUP_RAMP):
        begin, end = at - 0.5 * ramp, at + 0.5 * ramp
        if begin <= self.points[-1][0]:
            raise MeasureError(f"edge at {at:.4g} s overlaps the one before")
        self.points += [(begin, self.value), (end, value)]
        return self

    def pulse(self, at, width, ramp, peak):
        """A pulse away from the present level whose 50 % points lie width apart; a pulse
        narrower than its ramp is a triangle that keeps the ramp's slope."""
        base = self.value
        begin = at - 0.5 * ramp
        if begin <= self.points[-1][0]:
            raise MeasureError(f"pulse at {at:.4g} s overlaps the edge before")
        if width >= ramp:
            self.points += [(begin, base), (at + 0.5 * ramp, peak), (at + width - 0.5 * ramp, peak),
                            (at + width + 0.5 * ramp, base)]
        else:
            top = base + (peak - base) * (0.5 + 0.5 * width / ramp)
            self.points += [(begin, base), (at + 0.5 * width, top), (at + width + 0.5 * ramp, base)]
        return self

    def text(self):
        pairs = " ".join(f"{time:.6e} {value:.6g}" for time, value in self.points)
        return f"pwl({pairs})"


def ramp_of(slew):
    """Full swing of a straight ramp whose 20 to 80 % time is the Liberty slew."""
    return slew / 0.6


@dataclass
class Bench:
    cell: str
    netlist: Path
    corner: Corner
    fixture: str = ""
    grounded: tuple = ("VSS",)
    powered: tuple = ("VDD",)
    tied: dict = None

    def instance(self):
        ports = ports_of(self.netlist, self.cell)
        return f"xdut {' '.join(port.lower() for port in ports)} {self.cell}", ports

    def circuit(self, sources):
        line, ports = self.instance()
        vdd = self.corner.vdd
        out = [f"* {self.cell} at {self.corner.name}", header(self.corner).rstrip(),
               f'.include "{Path(self.netlist).resolve()}"', line]
        for port in ports:
            name = port.lower()
            if port in self.powered:
                out.append(f"v{name} {name} 0 {vdd:g}")
            elif port in self.grounded:
                out.append(f"v{name} {name} 0 0")
            elif self.tied and port in self.tied:
                out.append(f"v{name} {name} 0 {self.tied[port]:g}")
            elif port in sources:
                wave = sources[port]
                value = wave.text() if isinstance(wave, Wave) else f"{wave:g}"
                out.append(f"v{name} {name} 0 {value}")
        if self.fixture:
            out.append(self.fixture.strip())
        return out, ports

    def transient(self, sources, stop, loads=None, saves=(), holds=None, initial=None):
        out, ports = self.circuit(sources)
        if initial:
            out.append(".ic " + " ".join(f"v({net})={value:g}" for net, value in initial.items()))
        for pin, capacitance in (loads or {}).items():
            out.append(f"cload_{pin.lower()} {pin.lower()} 0 {capacitance:g}")

        # a held output is pulled through 1 kohm by a switch that a control wave opens
        for pin, (value, wave) in (holds or {}).items():
            name = pin.lower()
            out.append(f"vhold_{name} hold_{name} 0 {value:g}")
            out.append(f"vholdon_{name} holdon_{name} 0 {wave.text()}")
            out.append(f"shold_{name} {name} hold_{name} holdon_{name} 0 knot_hold_switch")
        if holds:
            out.append(".model knot_hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12")

        vectors = [f"v({port.lower()})" for port in ports if port not in self.powered + self.grounded]
        vectors += [f"v({save})" for save in saves]
        vectors += [f"i(v{port.lower()})" for port in ports if port in sources or port in self.powered]
        out += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
                f"tran {STEP:g} {stop:.6e} 0 {LARGEST_STEP:g}",
                f"wrdata waves.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
        return "\n".join(out) + "\n", vectors

    def run(self, folder, sources, stop, **options):
        text, vectors = self.transient(sources, stop, **options)
        try:
            spice.run(folder, "run.sp", text)
        except spice.SpiceError as error:
            raise MeasureError(str(error)) from None
        return read(Path(folder) / "waves.txt", vectors)

    def operating_point(self, folder, sources, nodesets, prints, held=None):
        """held maps inner nets to the levels at which sources vheld0, vheld1 and so on hold them."""
        out, _ = self.circuit(sources)
        for net, value in nodesets.items():
            out.append(f".nodeset v({net})={value:g}")
        for index, (net, value) in enumerate((held or {}).items()):
            out.append(f"vheld{index} {net} 0 {value:g}")
        out += [".option klu abstol=1e-15 vntol=1e-7 itl1=1000", ".control", "op",
                f"print {' '.join(prints)} > values.txt", "quit", ".endc", ".end"]
        try:
            # a gated net floats in sleep, and ngspice reaches it by gmin stepping after a first warning
            spice.run(folder, "op.sp", "\n".join(out) + "\n", recovered=("Warning: singular matrix",))
            return spice.read_values(Path(folder) / "values.txt", prints)
        except spice.SpiceError as error:
            raise MeasureError(str(error)) from None
