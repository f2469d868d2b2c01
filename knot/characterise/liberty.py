from dataclasses import dataclass, field

SLEW_INDEX = (0.0186, 0.174, 0.6408, 1.263, 2.5074)
LOAD_INDEX = (0.001, 0.0234, 0.0648, 0.18, 0.3)
THRESHOLDS = {"delay": 50, "slew_lower": 20, "slew_upper": 80}


@dataclass
class Table:
    values: list
    index_1: tuple = ()
    index_2: tuple = ()

    def template(self, kind):
        if not self.index_1:
            return "scalar"
        if kind == "constraint":
            return f"constraint_{len(self.index_1)}x{len(self.index_2)}" if self.index_2 else f"pulse_{len(self.index_1)}"
        if kind == "power" and not self.index_2:
            return f"passive_power_{len(self.index_1)}"
        return f"{kind}_{len(self.index_1)}x{len(self.index_2)}"


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    when: str = ""
    tables: dict = field(default_factory=dict)


@dataclass
class Power:
    related_pin: str = ""
    when: str = ""
    tables: dict = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    function: str = ""
    three_state: str = ""
    clock: bool = False
    max_capacitance: float = None
    max_transition: float = None
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    leakage: list = field(default_factory=list)
    flip_flop: dict = None
    comment: str = ""


@dataclass
class Library:
    name: str
    process: str
    voltage: float
    temperature: float
    cells: list


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def values_text(table, indent):
    rows = table.values if table.index_2 else [table.values] if table.index_1 else [[table.values]]
    pad = " " * (indent + 2)
    lines = [f"{pad}{index_text(row)}" for row in rows]
    return (", \\\n").join(lines)


def write_table(name, table, kind, indent):
    pad = " " * indent
    out = [f"{pad}{name} ({table.template(kind)}) {{"]
    if table.index_1:
        out.append(f"{pad}  index_1 ({index_text(table.index_1)});")
    if table.index_2:
        out.append(f"{pad}  index_2 ({index_text(table.index_2)});")
    out.append(f"{pad}  values ( \\")
    out.append(values_text(table, indent))
    out.append(f"{pad}  );")
    out.append(f"{pad}}}")
    return out


def templates(library):
    seen = {}
    for cell in library.cells:
        for pin in cell.pins:
            for timing in pin.timings:
                kind = "constraint" if timing.timing_type.startswith(("setup", "hold", "recovery", "removal", "min_pulse")) else "delay"
                for table in timing.tables.values():
                    seen.setdefault(table.template(kind), (kind, table))
            for power in pin.powers:
                for table in power.tables.values():
                    seen.setdefault(table.template("power"), ("power", table))
    out = []
    for name in sorted(seen):
        kind, table = seen[name]
        if name == "scalar":
            continue
        group = "power_lut_template" if kind == "power" else "lu_table_template"
        if kind == "delay" or kind == "power" and table.index_2:
            variables = ["input_net_transition" if kind == "delay" else "input_transition_time",
                         "total_output_net_capacitance"]
        elif kind == "power":
            variables = ["input_transition_time"]
        else:
            variables = ["constrained_pin_transition", "related_pin_transition"][:2 if table.index_2 else 1]
        out.append(f"  {group} ({name}) {{")
        for number_of_variable, variable in enumerate(variables, start=1):
            out.append(f"    variable_{number_of_variable} : {variable};")
        out.append(f"    index_1 ({index_text(table.index_1)});")
        if table.index_2:
            out.append(f"    index_2 ({index_text(table.index_2)});")
        out.append("  }")
    return out


def write_pin(pin):
    out = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.clock:
        out.append("      clock : true;")
    if pin.function:
        out.append(f'      function : "{pin.function}";')
    if pin.three_state:
        out.append(f'      three_state : "{pin.three_state}";')
    if pin.capacitance is not None:
        out.append(f"      capacitance : {number(pin.capacitance)};")
    if pin.max_capacitance is not None:
        out.append(f"      max_capacitance : {number(pin.max_capacitance)};")
    if pin.max_transition is not None:
        out.append(f"      max_transition : {number(pin.max_transition)};")
    for timing in pin.timings:
        kind = "constraint" if timing.timing_type.startswith(("setup", "hold", "recovery", "removal", "min_pulse")) else "delay"
        out.append("      timing () {")
        out.append(f'        related_pin : "{timing.related_pin}";')
        out.append(f"        timing_type : {timing.timing_type};")
        if timing.timing_sense:
            out.append(f"        timing_sense : {timing.timing_sense};")
        if timing.when:
            out.append(f'        when : "{timing.when}";')
            out.append(f'        sdf_cond : "{timing.when}";')
        for name, table in timing.tables.items():
            out.extend(write_table(name, table, kind, 8))
        out.append("      }")
    for power in pin.powers:
        out.append("      internal_power () {")
        if power.related_pin:
            out.append(f'        related_pin : "{power.related_pin}";')
        if power.when:
            out.append(f'        when : "{power.when}";')
        for name, table in power.tables.items():
            out.extend(write_table(name, table, "power", 8))
        out.append("      }")
    out.append("    }")
    return out


def write_cell(cell):
    out = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if cell.leakage:
        out.append(f"    cell_leakage_power : {number(sum(value for _, value in cell.leakage) / len(cell.leakage))};")
    for when, value in cell.leakage:
        out.append("    leakage_power () {")
        if when:
            out.append(f'      when : "{when}";')
        out.append(f"      value : {number(value)};")
        out.append("    }")
    if cell.flip_flop:
        names = cell.flip_flop
        out.append(f"    ff ({names['state']}, {names['inverse']}) {{")
        out.append(f'      clocked_on : "{names["clocked_on"]}";')
        out.append(f'      next_state : "{names["next_state"]}";')
        out.append("    }")
    for pin in cell.pins:
        out.extend(write_pin(pin))
    out.append("  }")
    return out


def write(library):
    out = [
        f"library ({library.name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, pf);",
        f"  nom_process : 1;",
        f"  nom_voltage : {number(library.voltage)};",
        f"  nom_temperature : {number(library.temperature)};",
        f"  input_threshold_pct_rise : {THRESHOLDS['delay']};",
        f"  input_threshold_pct_fall : {THRESHOLDS['delay']};",
        f"  output_threshold_pct_rise : {THRESHOLDS['delay']};",
        f"  output_threshold_pct_fall : {THRESHOLDS['delay']};",
        f"  slew_lower_threshold_pct_rise : {THRESHOLDS['slew_lower']};",
        f"  slew_lower_threshold_pct_fall : {THRESHOLDS['slew_lower']};",
        f"  slew_upper_threshold_pct_rise : {THRESHOLDS['slew_upper']};",
        f"  slew_upper_threshold_pct_fall : {THRESHOLDS['slew_upper']};",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : 2.5074;",
        "  default_max_capacitance : 0.3;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        f"  operating_conditions ({library.name}) {{",
        f"    process : 1;",
        f"    voltage : {number(library.voltage)};",
        f"    temperature : {number(library.temperature)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
    ]
    out.extend(templates(library))
    for cell in library.cells:
        out.extend(write_cell(cell))
    out.append("}")
    return "\n".join(out) + "\n"
