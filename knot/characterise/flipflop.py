import threading
from pathlib import Path

from knot.bench import spice
from knot.characterise import measure
from knot.characterise.deck import Wave, ramp_of
from knot.characterise.measure import MeasureError

SETTLE = 8e-9
SLEEP_LENGTH = 20e-9
SEARCH_STEPS = 7
CONSTRAINT_MARGIN = 0.5e-9
PULSE_REACH = 2e-9

# After a CLK-high pulse of the least width, N1 and N2 finish the write of knot_tmrdff_1 at tt some 4 to
# 5 ns after CLK falls, and at ss its first pulse after a wake writes only once SLEEP_D has risen, about
# 8 ns after SLEEP, so both searches reach far
REMOVAL_REACH = 12e-9
RECOVERY_REACH = 16e-9

# At the least CLK-high width that writes knot_tmrdff_1 at tt and the slowest slew, one copy's MemoryNode2
# hovers near half VDD for some nanoseconds before it resolves, and a bench with a different history
# loses the write. The CLK-high width, recovery and removal therefore take the next point of their grid.
GUARD_STEPS = 1
SLEEP_NETS = ("xdut.sleep_b", "xdut.sleep_d")

# CLK pulse that writes the start state, and the time at which that state is taken and, in each trial,
# checked, before the first edge of any trial at 6 ns
WRITE_RISES = 2e-9
WRITE_FALLS = 4e-9
STARTED = 5.5e-9

# a constraint search near a known point spans this many grid intervals either side of it,
# and bisects that span in this many steps
NEAR_STEPS = 2
NEAR_BISECTIONS = 2

# first edge on Q in the measurement of its capacitance, 30 ns after SLEEP falls
DRIVEN = 38e-9


# every storage net of a copy, with the level it holds when the flip-flop stores a 1
STORAGE = (("memorynode2", 1), ("memorynode1", 0), ("memoryfeedback", 0), ("slaveout", 1), ("node3", 0),
           ("masterin", 1), ("masterout", 0))


def stored_state(value, vdd, copies):
    """Levels of Q and of every copy's storage nets in a flip-flop that holds value in its master,
    slave and retention cell, with CLK low and D at value."""
    levels = {"q": vdd if value else 0.0}
    for copy in copies:
        for net, high in STORAGE:
            levels[f"xdut.{net}{copy}"] = vdd if high == value else 0.0
    return levels


class FlipFlop:
    """One flip-flop cell on the bench; copies names the letters that end each copy's nets,
    none in knot_rdff_1 and a, b and c in knot_tmrdff_1."""

    def __init__(self, bench, folder, copies=("",)):
        self.bench = bench
        self.folder = Path(folder)
        self.vdd = bench.corner.vdd
        self.copies = tuple(copies)
        self.runs = 0
        self.saved = tuple(f"xdut.memorynode2{copy}" for copy in self.copies) + SLEEP_NETS
        self.states = {}
        self.writing = threading.Lock()

    def simulate(self, name, sources, stop, start, **options):
        self.runs += 1
        options.setdefault("saves", self.saved)
        table = self.bench.run(self.folder / name, sources, stop, initial=self.initial(start), **options)
        if not self.stored(table, start, STARTED):
            raise MeasureError(f"{name}: the cell does not start at the stored {start}")
        return table

    def level(self, value):
        return self.vdd if value else 0.0

    def stored(self, table, value, when=None):
        when = table["time"][-1] if when is None else when
        target = self.level(value)
        return (measure.level("Q", table, "v(q)", when, target, self.vdd)
                and all(measure.level(f"MemoryNode2{copy.upper()}", table, f"v(xdut.memorynode2{copy})", when,
                                      target, self.vdd) for copy in self.copies))

    def inner_nets(self):
        try:
            ports, nets = spice.subcircuit(Path(self.bench.netlist).read_text(), self.bench.cell)
        except spice.SpiceError as error:
            raise MeasureError(str(error)) from None
        inner = sorted(nets - {port.lower() for port in ports})
        if not inner:
            raise MeasureError(f"{self.bench.netlist} gives {self.bench.cell} no inner nets")
        return ["q"] + [f"xdut.{net}" for net in inner]

    def initial(self, value):
        """Every inner net and Q at its level in a cell to which a clock edge has just written value.

        One run per value starts the storage nets at value by initial conditions and writes it again by a
        CLK pulse with D at value, and the levels of every net at STARTED start each trial. MasterHoldN and
        MasterHoldP float while their half of the master's feedback is off, and an operating point alone
        leaves them far from where a clock edge does, which moved the setup at ss by a step of its search.
        Taking the levels once instead of simulating the pulse in every trial saves about a quarter of
        knot_tmrdff_1's time steps."""
        with self.writing:
            if value not in self.states:
                self.states[value] = self.written_state(value)
            return self.states[value]

    def written_state(self, value):
        nets = self.inner_nets()
        clock = Wave(0.0).edge(WRITE_RISES, self.vdd).edge(WRITE_FALLS, 0.0)
        sources = {"CLK": clock, "D": self.level(value), "SLEEP": self.vdd}
        self.runs += 1
        table = self.bench.run(self.folder / f"written{value}", sources, STARTED,
                               initial=stored_state(value, self.vdd, self.copies), saves=nets[1:])
        if not self.stored(table, value):
            raise MeasureError(f"written{value}: the clock edge does not leave the cell storing {value}")
        return {net: measure.finite(f"v({net})", table[f"v({net})"][-1]) for net in nets}

    def written(self, value):
        """Sources of a cell that stores value (see initial), with CLK low and D at value."""
        return Wave(0.0), Wave(self.level(value))

    def leakage_of(self, table, start, end):
        return measure.supply_energy(table, self.vdd, start, end) / (end - start)

    # clock to Q, both edges in one run
    def clock_to_q(self, slew, load):
        ramp = ramp_of(slew)
        clock, data = self.written(0)
        data.edge(6e-9, self.vdd)
        rise_at = 8e-9 + ramp / 2
        clock.edge(rise_at, self.vdd, ramp)
        back = rise_at + ramp / 2 + SETTLE
        clock.edge(back, 0.0)
        data.edge(back + 1e-9, 0.0)
        fall_at = back + 3e-9 + ramp / 2
        clock.edge(fall_at, self.vdd, ramp)
        stop = fall_at + ramp / 2 + SETTLE
        table = self.simulate(f"clock_to_q_{slew:g}_{load:g}", {"CLK": clock, "D": data, "SLEEP": self.vdd},
                              stop, 0, loads={"Q": load})
        result = {}
        for direction, at, end in (("rise", rise_at, back), ("fall", fall_at, stop - 0.1e-9)):
            start, delay = measure.delay(table, "v(clk)", "v(q)", self.vdd, "rise", direction, at - ramp / 2)
            transition = measure.slew(table, "v(q)", self.vdd, direction, start)
            quiet = self.leakage_of(table, at - ramp / 2 - 1e-9, at - ramp / 2 - 0.1e-9)
            window = (at - ramp / 2 - 0.05e-9, end - 0.2e-9)
            energy = measure.supply_energy(table, self.vdd, *window) - quiet * (window[1] - window[0])
            if direction == "rise":
                energy -= load * self.vdd ** 2
            result[direction] = (delay, transition, energy)
        return result

    # SLEEP to Q after a sleep with Q held at the other rail, and the driver's cut on the way in
    def enable(self, slew, load, stored, side):
        ramp = ramp_of(slew)
        clock, data = self.written(stored)
        if side != stored:
            data.edge(6e-9, self.level(side))
        falls_at = 8e-9 + ramp / 2
        rises_at = falls_at + ramp + SLEEP_LENGTH
        sleep = Wave(self.vdd).edge(falls_at, 0.0, ramp).edge(rises_at, self.vdd, ramp)
        hold = Wave(0.0).edge(falls_at + ramp / 2 + 2e-9, 1.0).edge(rises_at - ramp / 2 - 0.5e-9, 0.0)
        stop = rises_at + ramp / 2 + 2 * SETTLE
        table = self.simulate(f"enable_{slew:g}_{load:g}_stored{stored}_d{side}",
                              {"CLK": clock, "D": data, "SLEEP": sleep}, stop, stored, loads={"Q": load},
                              holds={"Q": (self.level(1 - stored), hold)})
        direction = "rise" if stored else "fall"
        start, delay = measure.delay(table, "v(sleep)", "v(q)", self.vdd, "rise", direction, rises_at - ramp / 2)
        transition = measure.slew(table, "v(q)", self.vdd, direction, start)
        if not measure.level("Q", table, "v(q)", table["time"][-1], self.level(stored), self.vdd):
            raise MeasureError(f"Q does not settle at the stored {stored} after the wake")

        # a low Q is cut from VGND when SLEEP_D falls, a high one from VDD when SLEEP_B rises
        entered = measure.crossing("SLEEP fall", table["time"], table["v(sleep)"], 0.5 * self.vdd, "fall",
                                   falls_at - ramp / 2)
        node, edge = ("v(xdut.sleep_b)", "rise") if stored else ("v(xdut.sleep_d)", "fall")
        cut = measure.crossing(f"{node} {edge}", table["time"], table[node], 0.5 * self.vdd, edge, entered)
        cut_slew = measure.slew(table, node, self.vdd, edge, entered)
        return delay, transition, cut - entered, cut_slew

    def setup_trial(self, direction, data_slew, clock_slew, offset, reach):
        old = 0 if direction == "rise" else 1
        clock, data = self.written(old)
        data_ramp, clock_ramp = ramp_of(data_slew), ramp_of(clock_slew)
        edge_at = 7e-9 + reach + data_ramp
        data.edge(edge_at - offset, self.level(1 - old), data_ramp)
        clock.edge(edge_at, self.vdd, clock_ramp)
        clock.edge(edge_at + clock_ramp / 2 + SETTLE, 0.0)
        stop = edge_at + clock_ramp / 2 + SETTLE + 4e-9
        name = f"setup_{direction}_{data_slew:g}_{clock_slew:g}_{offset * 1e12:.1f}ps"
        table = self.simulate(name, {"CLK": clock, "D": data, "SLEEP": self.vdd}, stop, old)
        return self.stored(table, 1 - old)

    def hold_trial(self, direction, data_slew, clock_slew, offset, reach):
        captured = 0 if direction == "rise" else 1
        clock, data = self.written(1 - captured)
        data.edge(6e-9, self.level(captured))
        data_ramp, clock_ramp = ramp_of(data_slew), ramp_of(clock_slew)
        edge_at = 8e-9 + reach + clock_ramp
        clock.edge(edge_at, self.vdd, clock_ramp)
        data.edge(edge_at + offset, self.level(1 - captured), data_ramp)
        clock.edge(edge_at + reach + clock_ramp + data_ramp + SETTLE, 0.0)
        stop = edge_at + reach + clock_ramp + data_ramp + SETTLE + 4e-9
        name = f"hold_{direction}_{data_slew:g}_{clock_slew:g}_{offset * 1e12:.1f}ps"
        table = self.simulate(name, {"CLK": clock, "D": data, "SLEEP": self.vdd}, stop, 1 - captured)
        return self.stored(table, captured)

    def constraint(self, kind, direction, data_slew, clock_slew, near=None):
        """The least passing offset on a grid of 2**SEARCH_STEPS intervals across the reach. With near,
        a point of that grid found for a cell with the same master, the search first tries the two
        grid points two intervals either side of it and bisects between them, which finds the same
        point in four runs where the boundary lies there, and searches the whole reach otherwise."""
        reach = CONSTRAINT_MARGIN + (ramp_of(data_slew) + ramp_of(clock_slew)) / 2 + 1e-9
        trial = self.setup_trial if kind == "setup" else self.hold_trial

        # each offset runs once, though the bisection tries its far end again
        known = {}

        def passes(offset):
            if offset not in known:
                known[offset] = trial(direction, data_slew, clock_slew, offset, reach)
            return known[offset]

        if near is not None:
            step = 2 * reach / 2 ** SEARCH_STEPS
            low, high = near - NEAR_STEPS * step, near + NEAR_STEPS * step
            if -reach <= low and high <= reach and passes(high) and not passes(low):
                return measure.least_passing(passes, low, high, NEAR_BISECTIONS)
        return measure.least_passing(passes, -reach, reach, SEARCH_STEPS)

    # CLK pulse of one level, both data values
    def pulse_trial(self, level, data_value, slew, width, load=None):
        ramp = ramp_of(slew)
        clock, data = self.written(1 - data_value)
        if level == "high":
            data.edge(6e-9, self.level(data_value))
            at = 8e-9 + ramp / 2
            clock.pulse(at, width, ramp, self.vdd)
        else:
            clock.edge(7e-9, self.vdd)
            data.edge(9e-9, self.level(data_value))
            at = 11e-9 + ramp / 2
            clock.pulse(at, width, ramp, 0.0)
        stop = at + width + ramp + SETTLE
        name = f"pulse_{level}_d{data_value}_{slew:g}_{width * 1e12:.1f}ps"
        loads = {}
        if load is not None:
            name += f"_{load * 1e15:g}ff"
            loads = {"Q": load}
        table = self.simulate(name, {"CLK": clock, "D": data, "SLEEP": self.vdd}, stop, 1 - data_value, loads=loads)
        return self.stored(table, data_value)

    def pulse_width(self, level, data_value, slew, loads=(None,)):
        """The least width that writes the value with each of the loads on Q, a CLK-high one with the guard."""
        trials = [lambda width, load=load: self.pulse_trial(level, data_value, slew, width, load) for load in loads]
        margin = GUARD_STEPS if level == "high" else 0
        return measure.least_passing_all(trials, 0.0, PULSE_REACH + ramp_of(slew), SEARCH_STEPS, margin=margin)

    # first CLK-high pulse after the wake, of the Liberty width at its slew
    def recovery_trial(self, stored, sleep_slew, clock_slew, width, load, offset):
        sleep_ramp, clock_ramp = ramp_of(sleep_slew), ramp_of(clock_slew)
        clock, data = self.written(stored)
        data.edge(6e-9, self.level(1 - stored))
        rises_at = 8e-9 + SLEEP_LENGTH + sleep_ramp / 2
        sleep = Wave(self.vdd).edge(8e-9, 0.0).edge(rises_at, self.vdd, sleep_ramp)
        clock_at = rises_at + offset
        clock.pulse(clock_at, width, clock_ramp, self.vdd)
        stop = clock_at + width + clock_ramp + SETTLE + 4e-9
        name = f"recovery_stored{stored}_{sleep_slew:g}_{clock_slew:g}_{load * 1e15:g}ff_{offset * 1e12:.1f}ps"
        table = self.simulate(name, {"CLK": clock, "D": data, "SLEEP": sleep}, stop, stored, loads={"Q": load})
        return self.stored(table, 1 - stored)

    def recovery(self, cases):
        """The least recovery at which every case writes, each case a stored value, a SLEEP slew,
        a CLK slew, the CLK-high width there and a load on Q."""
        trials = [lambda offset, case=case: self.recovery_trial(*case, offset) for case in cases]
        return measure.least_passing_all(trials, 0.0, RECOVERY_REACH, SEARCH_STEPS, floor=True, margin=GUARD_STEPS)

    # SLEEP falling after a CLK-high pulse of the Liberty width at its slew
    def removal_trial(self, stored, sleep_slew, clock_slew, width, load, offset):
        sleep_ramp, clock_ramp = ramp_of(sleep_slew), ramp_of(clock_slew)
        clock, data = self.written(1 - stored)
        data.edge(6e-9, self.level(stored))
        rises_at = 8e-9 + clock_ramp / 2
        clock.pulse(rises_at, width, clock_ramp, self.vdd)
        falls_at = rises_at + width + offset
        sleep = Wave(self.vdd).edge(falls_at, 0.0, sleep_ramp).edge(falls_at + sleep_ramp + SLEEP_LENGTH, self.vdd)
        stop = falls_at + sleep_ramp + SLEEP_LENGTH + 2 * SETTLE
        name = f"removal_stored{stored}_{sleep_slew:g}_{clock_slew:g}_{load * 1e15:g}ff_{offset * 1e12:.1f}ps"
        table = self.simulate(name, {"CLK": clock, "D": data, "SLEEP": sleep}, stop, 1 - stored, loads={"Q": load})
        return self.stored(table, stored)

    def removal(self, cases):
        """The least removal at which every case keeps the value written, with cases as for recovery."""
        trials = [lambda offset, case=case: self.removal_trial(*case, offset) for case in cases]
        return measure.least_passing_all(trials, 0.0, REMOVAL_REACH, SEARCH_STEPS, floor=True, margin=GUARD_STEPS)

    # charge over swing of one input, and the supplies' energy on its edges
    def input_edges(self, pin, slew, state):
        ramp = ramp_of(slew)
        first = 10e-9 + ramp / 2
        second = first + ramp + SETTLE
        if pin == "CLK":
            clock, data = self.written(state)
            clock.edge(first, self.vdd, ramp).edge(second, 0.0, ramp)
            sleep = self.vdd
        elif pin == "D":
            clock, data = self.written(0)
            if state:
                clock.edge(7e-9, self.vdd)
            data.edge(first, self.vdd, ramp).edge(second, 0.0, ramp)
            sleep = self.vdd
        else:
            clock, data = self.written(state)
            sleep = Wave(self.vdd).edge(first, 0.0, ramp).edge(second, self.vdd, ramp)
        stop = second + ramp / 2 + SETTLE
        table = self.simulate(f"input_{pin}_{slew:g}_state{state}", {"CLK": clock, "D": data, "SLEEP": sleep}, stop,
                              0 if pin == "D" else state)
        quiet = self.leakage_of(table, first - ramp / 2 - 1e-9, first - ramp / 2 - 0.1e-9)

        # SLEEP starts high, so its first edge falls
        edges = ("fall", "rise") if pin == "SLEEP" else ("rise", "fall")
        charges, energies = {}, {}
        for edge, at, end in zip(edges, (first, second), (second - ramp / 2 - 0.2e-9, stop - 0.1e-9)):
            window = (at - ramp / 2 - 0.05e-9, end)
            charges[edge] = abs(measure.integral(table, f"i(v{pin.lower()})", *window)) / self.vdd
            energies[edge] = measure.supply_energy(table, self.vdd, *window) - quiet * (window[1] - window[0])
        return charges, energies

    # Q driven up and down once the output stage is cut; in knot_tmrdff_1 at ss SLEEP_D takes
    # about 10 ns to fall, and a drive that came earlier measured the fight with the pull-down
    def output_capacitance(self):
        clock, data = self.written(0)
        sleep = Wave(self.vdd).edge(8e-9, 0.0)
        drive = Wave(0.0).edge(DRIVEN, self.vdd).edge(DRIVEN + 6e-9, 0.0)
        table = self.simulate("q_driver_off", {"CLK": clock, "D": data, "SLEEP": sleep, "Q": drive}, DRIVEN + 12e-9, 0)
        if not (measure.level("SLEEP_B", table, "v(xdut.sleep_b)", DRIVEN - 0.5e-9, self.vdd, self.vdd)
                and measure.level("SLEEP_D", table, "v(xdut.sleep_d)", DRIVEN - 0.5e-9, 0.0, self.vdd)):
            raise MeasureError("q_driver_off: the output stage is not cut when Q is first driven")
        charges = [abs(measure.integral(table, "i(vq)", start, end)) / self.vdd
                   for start, end in ((DRIVEN - 0.5e-9, DRIVEN + 5e-9), (DRIVEN + 5.5e-9, DRIVEN + 11e-9))]
        return sum(charges) / 2

    # supply power in one state at DC; sleep leaves VGND to the fixture's open switch
    def leakage(self, awake, clock, data, stored):
        high, low = self.level(stored), self.level(1 - stored)
        master = stored if clock else data
        sources = {"CLK": self.level(clock), "D": self.level(data), "SLEEP": self.level(awake)}
        name = f"leakage_sleep{awake}_clk{clock}_d{data}_stored{stored}"
        prints = ["i(vvdd)", "i(vclk)", "i(vd)", "i(vsleep)", "v(q)"]

        # In sleep VGND and the gated nets float, ngspice fell back to gmin stepping at some
        # corners, which drops nodesets, and a retention cell settled in the other state. Sources
        # therefore hold the retention nodes in sleep, and their own power is counted.
        nodesets, held = {}, {}
        for copy in self.copies:
            retention = {f"xdut.memorynode2{copy}": high, f"xdut.memorynode1{copy}": low}
            if awake:
                nodesets.update(retention)
                nodesets.update({f"xdut.memoryfeedback{copy}": low, f"xdut.slaveout{copy}": high,
                                 f"xdut.node3{copy}": low, f"xdut.masterin{copy}": self.level(master),
                                 f"xdut.masterout{copy}": self.level(1 - master)})
            else:
                held.update(retention)
        if awake:
            nodesets["q"] = high
            prints += [f"v(xdut.memorynode2{copy})" for copy in self.copies]
        holding = [f"i(vheld{index})" for index in range(len(held))]
        values = self.bench.operating_point(self.folder / name, sources, nodesets, prints + holding, held)

        for copy in self.copies if awake else ():
            net = f"v(xdut.memorynode2{copy})"
            if abs(values[net] - high) > 0.1 * self.vdd:
                raise MeasureError(f"{name}: MemoryNode2{copy.upper()} settles at {values[net]:.3g} V")
        if awake and abs(values["v(q)"] - high) > 0.1 * self.vdd:
            raise MeasureError(f"{name}: Q settles at {values['v(q)']:.3g} V")
        for column in holding:
            if abs(values[column]) > abs(values["i(vvdd)"]):
                raise MeasureError(f"{name}: {column} carries {values[column]:.3g} A, more than VDD's "
                                   f"{values['i(vvdd)']:.3g} A, so the cell does not hold the state itself")

        total = -self.vdd * values["i(vvdd)"]
        for pin in ("CLK", "D", "SLEEP"):
            total -= sources[pin] * values[f"i(v{pin.lower()})"]
        for column, level in zip(holding, held.values()):
            total -= level * values[column]
        return total
