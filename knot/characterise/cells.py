from itertools import product

from knot.characterise import liberty
from knot.characterise import measure
from knot.characterise.deck import Wave
from knot.characterise.flipflop import FlipFlop
from knot.characterise.logic import Gate, sensitive_sides
from knot.characterise.measure import MeasureError, worst

SLEWS = [slew * 1e-9 for slew in liberty.SLEW_INDEX]
LOADS = [load * 1e-12 for load in liberty.LOAD_INDEX]
CONSTRAINT_SLEWS = [SLEWS[0], SLEWS[2], SLEWS[4]]
PULSE_SLEWS = CONSTRAINT_SLEWS
WAKE_SLEWS = [SLEWS[0], SLEWS[4]]

# the loads that lost the write at the narrowest widths come first, so the others mostly pass in one run
PULSE_LOADS = [LOADS[2], LOADS[1], LOADS[3], LOADS[4], LOADS[0]]

NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def majority(values):
    return int(values["A"] + values["B"] + values["C"] >= 2)


def mean(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to average")
    return sum(values) / len(values)


def grid(function, rows, columns):
    return [[function(row, column) for column in columns] for row in rows]


class FlipFlopJobs:
    """knot_rdff_1 and its like: D, CLK, SLEEP, a three-state Q, VGND through the fixture."""

    copies = ("",)
    input_slews = SLEWS
    pulse_loads = PULSE_LOADS
    wake_loads = PULSE_LOADS

    def __init__(self, name, bench, folder):
        self.name = name
        self.cell = FlipFlop(bench, folder, self.copies)

    def enable_sides(self, stored):
        """Levels of D during the sleep and wake of the enable arc."""
        return (0, 1)

    def jobs(self):
        cell = self.cell
        jobs = {}
        for slew, load in product(SLEWS, LOADS):
            jobs[("clock_to_q", slew, load)] = (cell.clock_to_q, slew, load)
            for stored in (0, 1):
                for side in self.enable_sides(stored):
                    jobs[("enable", slew, load, stored, side)] = (cell.enable, slew, load, stored, side)
        for kind, direction in product(("setup", "hold"), ("rise", "fall")):
            for data_slew, clock_slew in product(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS):
                jobs[(kind, direction, data_slew, clock_slew)] = (cell.constraint, kind, direction, data_slew, clock_slew)

        # A CLK-high pulse ends the slave's write, which N1 and N2 finish into the retention cell after CLK
        # falls, and a load on Q couples Io's late swing back into Node3. Its width therefore takes pulse_loads,
        # every load of the index in knot_rdff_1.
        # A CLK-low pulse ends with CLK high and the slave open, so Q's load does not bear on it.
        for data, slew in product((0, 1), PULSE_SLEWS):
            jobs[("pulse", "high", data, slew)] = (cell.pulse_width, "high", data, slew, self.pulse_loads)
            jobs[("pulse", "low", data, slew)] = (cell.pulse_width, "low", data, slew)
        for pin, slew, state in product(("CLK", "D", "SLEEP"), self.input_slews, (0, 1)):
            jobs[("input", pin, slew, state)] = (cell.input_edges, pin, slew, state)
        jobs[("q_capacitance",)] = (cell.output_capacitance,)
        for clock, data, stored in product((0, 1), (0, 1), (0, 1)):
            jobs[("leakage", 1, clock, data, stored)] = (cell.leakage, 1, clock, data, stored)
        for data, stored in product((0, 1), (0, 1)):
            jobs[("leakage", 0, 0, data, stored)] = (cell.leakage, 0, 0, data, stored)
        return jobs

    def later_jobs(self, own, reference=None):
        """Recovery and removal, each with CLK-high pulses of the width that the cell's own Liberty
        table will give at each CLK slew, at both SLEEP slews, both stored values and each load of
        wake_loads, since STA lets any load up to max_capacitance meet the two scalars. The fastest CLK
        edge, the slowest SLEEP edge, the loads in the order of the pulse widths and a stored 1 come
        first, since they most often set the figure, and every later case then needs one run."""
        widths = {slew: worst(own[("pulse", "high", data, slew)] for data in (0, 1)) for slew in PULSE_SLEWS}
        cases = [(stored, sleep_slew, clock_slew, widths[clock_slew], load)
                 for clock_slew in PULSE_SLEWS for sleep_slew in reversed(WAKE_SLEWS) for load in self.wake_loads
                 for stored in (1, 0)]
        return {("recovery",): (self.cell.recovery, cases), ("removal",): (self.cell.removal, cases)}

    def liberty(self, results, area):
        slews_ns = [slew * NS for slew in SLEWS]
        loads_pf = [load * PF for load in LOADS]

        def table(function, rows=SLEWS, columns=LOADS, index_1=slews_ns, index_2=loads_pf):
            return liberty.Table(grid(function, rows, columns), tuple(index_1), tuple(index_2))

        clock = {}
        for edge in ("rise", "fall"):
            clock[f"cell_{edge}"] = table(lambda s, c: results[("clock_to_q", s, c)][edge][0] * NS)
            clock[f"{edge}_transition"] = table(lambda s, c: results[("clock_to_q", s, c)][edge][1] * NS)

        def enabled(slew, load, stored, part):
            return worst(results[("enable", slew, load, stored, side)][part] for side in self.enable_sides(stored))

        enable = {
            "cell_rise": table(lambda s, c: enabled(s, c, 1, 0) * NS),
            "rise_transition": table(lambda s, c: enabled(s, c, 1, 1) * NS),
            "cell_fall": table(lambda s, c: enabled(s, c, 0, 0) * NS),
            "fall_transition": table(lambda s, c: enabled(s, c, 0, 1) * NS),
        }

        # the disable arc ends when the output stage's half that held Q is cut, and its
        # transition is that of the cutting node
        disable = {
            "cell_rise": table(lambda s, c: enabled(s, c, 0, 2) * NS),
            "rise_transition": table(lambda s, c: enabled(s, c, 0, 3) * NS),
            "cell_fall": table(lambda s, c: enabled(s, c, 1, 2) * NS),
            "fall_transition": table(lambda s, c: enabled(s, c, 1, 3) * NS),
        }

        constraint_ns = [slew * NS for slew in CONSTRAINT_SLEWS]

        def constraint(kind, direction):
            return table(lambda d, c: results[(kind, direction, d, c)] * NS, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                         constraint_ns, constraint_ns)

        def pulse(level):
            values = [worst(results[("pulse", level, data, slew)] for data in (0, 1)) * NS for slew in PULSE_SLEWS]
            return liberty.Table(values, tuple(slew * NS for slew in PULSE_SLEWS))

        recovery = results[("recovery",)]
        removal = results[("removal",)]

        def passive(pin):
            tables = {}
            for edge in ("rise", "fall"):
                values = [mean(results[("input", pin, slew, state)][1][edge] for state in (0, 1)) * PJ
                          for slew in self.input_slews]
                tables[f"{edge}_power"] = liberty.Table(values, tuple(slew * NS for slew in self.input_slews))
            return [liberty.Power(tables=tables)]

        def capacitance(pin):
            return mean(charge for slew in self.input_slews for state in (0, 1)
                        for charge in results[("input", pin, slew, state)][0].values()) * PF

        power = {
            "rise_power": table(lambda s, c: results[("clock_to_q", s, c)]["rise"][2] * PJ),
            "fall_power": table(lambda s, c: results[("clock_to_q", s, c)]["fall"][2] * PJ),
        }

        pins = [
            liberty.Pin("CLK", "input", capacitance("CLK"), clock=True, max_transition=liberty.SLEW_INDEX[-1],
                        timings=[liberty.Timing("CLK", "min_pulse_width", tables={
                            "rise_constraint": pulse("high"), "fall_constraint": pulse("low")})],
                        powers=passive("CLK")),
            liberty.Pin("D", "input", capacitance("D"), max_transition=liberty.SLEW_INDEX[-1], timings=[
                liberty.Timing("CLK", "setup_rising", tables={
                    "rise_constraint": constraint("setup", "rise"), "fall_constraint": constraint("setup", "fall")}),
                liberty.Timing("CLK", "hold_rising", tables={
                    "rise_constraint": constraint("hold", "rise"), "fall_constraint": constraint("hold", "fall")}),
            ], powers=passive("D")),
            liberty.Pin("SLEEP", "input", capacitance("SLEEP"), max_transition=liberty.SLEW_INDEX[-1], timings=[
                liberty.Timing("CLK", "recovery_rising", tables={"rise_constraint": liberty.Table(recovery * NS)}),
                liberty.Timing("CLK", "removal_falling", tables={"fall_constraint": liberty.Table(removal * NS)}),
            ], powers=passive("SLEEP")),
            liberty.Pin("VGND", "inout"),
            liberty.Pin("Q", "output", results[("q_capacitance",)] * PF, function="IQ", three_state="!SLEEP",
                        max_capacitance=liberty.LOAD_INDEX[-1], timings=[
                            liberty.Timing("CLK", "rising_edge", "non_unate", tables=clock),
                            liberty.Timing("SLEEP", "three_state_enable", "positive_unate", tables=enable),
                            liberty.Timing("SLEEP", "three_state_disable", "negative_unate", tables=disable),
                        ], powers=[liberty.Power("CLK", tables=power)]),
        ]

        leakage = []
        for clock_level, data, stored in product((0, 1), (0, 1), (0, 1)):
            when = f"SLEEP&{'' if clock_level else '!'}CLK&{'' if data else '!'}D&{'' if stored else '!'}IQ"
            leakage.append((when, results[("leakage", 1, clock_level, data, stored)] * PW))
        for data, stored in product((0, 1), (0, 1)):
            when = f"!SLEEP&!CLK&{'' if data else '!'}D&{'' if stored else '!'}IQ"
            leakage.append((when, results[("leakage", 0, 0, data, stored)] * PW))
        return liberty.Cell(self.name, area, pins, leakage,
                            flip_flop={"state": "IQ", "inverse": "IQN", "clocked_on": "CLK", "next_state": "D"})


class TripleFlipFlopJobs(FlipFlopJobs):
    """knot_tmrdff_1, with fewer runs than knot_rdff_1 so that its three copies fit the CI budget.

    The enable arc takes only D at the stored value, the slower side of the two or within 0.02 % of
    it wherever both were tried, and the input energies take three slews. The CLK-high width takes
    64.8 fF alone and recovery and removal 0.3 pF alone, because Q hangs off the voter's output stage
    and not off the copies' Node3, and over every load of the index all three came out the same at tt,
    ss and ff (doc/characterisation.rst)."""

    copies = ("a", "b", "c")
    input_slews = CONSTRAINT_SLEWS
    pulse_loads = PULSE_LOADS[:1]
    wake_loads = LOADS[-1:]

    # its masters are knot_rdff_1's, whose setup and hold start its searches
    reference = "knot_rdff_1"

    def enable_sides(self, stored):
        return (stored,)

    def jobs(self):
        return {key: call for key, call in super().jobs().items() if key[0] not in ("setup", "hold")}

    def later_jobs(self, own, reference=None):
        """Recovery and removal as in knot_rdff_1, and setup and hold searches that start at the
        reference cell's figure at the same point."""
        if reference is None:
            raise MeasureError(f"{self.name} needs {self.reference}'s setup and hold at the same corner")
        jobs = super().later_jobs(own)
        for kind, direction in product(("setup", "hold"), ("rise", "fall")):
            for data_slew, clock_slew in product(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS):
                key = (kind, direction, data_slew, clock_slew)
                if key not in reference:
                    raise MeasureError(f"{self.reference} has no {kind} {direction} at {data_slew:g}, {clock_slew:g}")
                jobs[key] = (self.cell.constraint, kind, direction, data_slew, clock_slew, reference[key])
        return jobs


class VoterJobs:
    inputs = ("A", "B", "C")

    def __init__(self, name, bench, folder):
        self.name = name
        self.gate = Gate(bench, folder, self.inputs, "X", majority)

    def jobs(self):
        jobs = {}
        for pin in self.inputs:
            sensitive, quiet = sensitive_sides(majority, self.inputs, pin)
            for side, slew, load in product(sensitive, SLEWS, LOADS):
                key = tuple(sorted(side.items()))
                jobs[("toggle", pin, key, slew, load)] = (self.gate.toggle, pin, side, slew, load)
            for side, slew in product(quiet, SLEWS):
                key = tuple(sorted(side.items()))
                jobs[("toggle", pin, key, slew, LOADS[0])] = (self.gate.toggle, pin, side, slew, LOADS[0])
        for values in product((0, 1), repeat=3):
            state = dict(zip(self.inputs, values))
            jobs[("leakage", values)] = (self.gate.leakage, state)
        return jobs

    def liberty(self, results, area):
        slews_ns = [slew * NS for slew in SLEWS]
        loads_pf = [load * PF for load in LOADS]
        pins, charges = [], {}
        timings, powers = [], []
        for pin in self.inputs:
            sensitive, quiet = sensitive_sides(majority, self.inputs, pin)
            keys = [tuple(sorted(side.items())) for side in sensitive]

            def arc(slew, load, edge, part, keys=keys, pin=pin):
                return worst(results[("toggle", pin, key, slew, load)][edge][part] for key in keys)

            def energy(slew, load, edge, keys=keys, pin=pin):
                return mean(results[("toggle", pin, key, slew, load)][edge]["energy"] for key in keys)

            tables = {}
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}"] = liberty.Table(grid(lambda s, c: arc(s, c, edge, "delay") * NS, SLEWS, LOADS),
                                                       tuple(slews_ns), tuple(loads_pf))
                tables[f"{edge}_transition"] = liberty.Table(
                    grid(lambda s, c: arc(s, c, edge, "slew") * NS, SLEWS, LOADS), tuple(slews_ns), tuple(loads_pf))
            timings.append(liberty.Timing(pin, "combinational", "positive_unate", tables=tables))
            powers.append(liberty.Power(pin, tables={
                f"{edge}_power": liberty.Table(grid(lambda s, c: energy(s, c, edge) * PJ, SLEWS, LOADS),
                                               tuple(slews_ns), tuple(loads_pf)) for edge in ("rise", "fall")}))

            quiet_keys = [tuple(sorted(side.items())) for side in quiet]
            passive = {f"{edge}_power": liberty.Table(
                [mean(results[("toggle", pin, key, slew, LOADS[0])][edge]["energy"] for key in quiet_keys) * PJ
                 for slew in SLEWS], tuple(slews_ns)) for edge in ("rise", "fall")}
            every = [results[key][edge]["capacitance"] for key in results
                     if key[0] == "toggle" and key[1] == pin for edge in ("rise", "fall")]
            charges[pin] = mean(every) * PF
            pins.append(liberty.Pin(pin, "input", charges[pin], max_transition=liberty.SLEW_INDEX[-1],
                                    powers=[liberty.Power(tables=passive)]))
        pins.append(liberty.Pin("VGND", "inout"))
        pins.append(liberty.Pin("X", "output", function="(A&B)|(B&C)|(C&A)", max_capacitance=liberty.LOAD_INDEX[-1],
                                timings=timings, powers=powers))
        leakage = []
        for values in product((0, 1), repeat=3):
            when = "&".join(("" if value else "!") + pin for pin, value in zip(self.inputs, values))
            leakage.append((when, results[("leakage", values)] * PW))
        return liberty.Cell(self.name, area, pins, leakage)


class FooterJobs:
    def __init__(self, name, bench, folder):
        self.name = name
        self.bench = bench
        self.folder = folder

    def capacitance(self):
        vdd = self.bench.corner.vdd
        sleep = Wave(0.0).edge(2e-9, vdd).edge(8e-9, 0.0)
        table = self.bench.run(self.folder / "sleep_capacitance", {"SLEEP": sleep}, 14e-9)
        charges = [abs(measure.integral(table, "i(vsleep)", start, end)) / vdd
                   for start, end in ((1.5e-9, 7.5e-9), (7.5e-9, 13.5e-9))]
        return mean(charges)

    def leakage(self):
        vdd = self.bench.corner.vdd
        values = self.bench.operating_point(self.folder / "leakage_sleep0", {"SLEEP": 0.0}, {},
                                            ["i(vvdd)", "i(vvgnd)", "i(vsleep)"])
        return -vdd * (values["i(vvdd)"] + values["i(vvgnd)"])

    def jobs(self):
        return {("capacitance",): (self.capacitance,), ("leakage",): (self.leakage,)}

    def liberty(self, results, area):
        pins = [liberty.Pin("SLEEP", "input", results[("capacitance",)] * PF, max_transition=liberty.SLEW_INDEX[-1]),
                liberty.Pin("VGND", "inout")]
        return liberty.Cell(self.name, area, pins, [("!SLEEP", results[("leakage",)] * PW)])
