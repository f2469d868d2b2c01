from itertools import product
from pathlib import Path

from knot.characterise import measure
from knot.characterise.deck import Wave, ramp_of

SETTLE = 6e-9


def sensitive_sides(function, inputs, pin):
    others = [name for name in inputs if name != pin]
    sensitive, quiet = [], []
    for values in product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = function(dict(side, **{pin: 0})), function(dict(side, **{pin: 1}))
        (sensitive if low != high else quiet).append(side)
    return sensitive, quiet


class Gate:
    def __init__(self, bench, folder, inputs, output, function):
        self.bench = bench
        self.folder = Path(folder)
        self.vdd = bench.corner.vdd
        self.inputs = inputs
        self.output = output
        self.function = function
        self.runs = 0

    def toggle(self, pin, side, slew, load):
        """The pin rises and falls once with the others held; delays, slews and energies of
        the output, and the pin's charge on each edge."""
        ramp = ramp_of(slew)
        first = 2e-9 + ramp / 2
        second = first + ramp + SETTLE
        stop = second + ramp / 2 + SETTLE
        sources = {name: self.vdd * value for name, value in side.items()}
        sources[pin] = Wave(0.0).edge(first, self.vdd, ramp).edge(second, 0.0, ramp)
        name = f"{pin}_{''.join(str(side[key]) for key in sorted(side))}_{slew:g}_{load:g}"
        self.runs += 1
        table = self.bench.run(self.folder / name, sources, stop, loads={self.output: load})
        out = f"v({self.output.lower()})"
        low = self.function(dict(side, **{pin: 0}))
        high = self.function(dict(side, **{pin: 1}))
        quiet = measure.supply_energy(table, self.vdd, first - ramp / 2 - 1e-9, first - ramp / 2 - 0.1e-9) / 0.9e-9
        result = {}
        for edge, at, end in (("rise", first, second - ramp / 2 - 0.2e-9), ("fall", second, stop - 0.1e-9)):
            window = (at - ramp / 2 - 0.05e-9, end)
            energy = measure.supply_energy(table, self.vdd, *window) - quiet * (window[1] - window[0])
            charge = abs(measure.integral(table, f"i(v{pin.lower()})", *window)) / self.vdd
            if low == high:
                result[edge] = {"energy": energy, "capacitance": charge}
                continue
            goes = "rise" if (high if edge == "rise" else low) else "fall"
            start, delay = measure.delay(table, f"v({pin.lower()})", out, self.vdd, edge, goes, at - ramp / 2)
            transition = measure.slew(table, out, self.vdd, goes, start)
            if goes == "rise":
                energy -= load * self.vdd ** 2
            result[edge] = {"output": goes, "delay": delay, "slew": transition, "energy": energy,
                            "capacitance": charge}
        return result

    def leakage(self, state):
        sources = {name: self.vdd * value for name, value in state.items()}
        name = "leak_" + "".join(str(state[key]) for key in self.inputs)
        prints = [f"i(v{port.lower()})" for port in list(self.inputs) + ["VDD"]]
        self.runs += 1
        values = self.bench.operating_point(self.folder / name, sources, {}, prints)
        total = -self.vdd * values["i(vvdd)"]
        total -= sum(self.vdd * state[pin] * values[f"i(v{pin.lower()})"] for pin in self.inputs)
        return total
