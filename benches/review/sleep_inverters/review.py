import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

here = Path(__file__).resolve().parent
root = here.parents[2]
built = root / "build" / "review_sleep_inverters"
sys.path.insert(0, str(root))

from knot.bench.spice import SPICEINIT  # noqa: E402

drawn = {"SBN": (0.3, 1), "SBP": (0.6, 1), "SDN": (0.3, 1), "SDP": (0.6, 1)}
proposed = {"SBN": (1.2, 2), "SBP": (1.2, 2), "SDN": (0.6, 1), "SDP": (1.5, 2)}
ratio = {"SBN": (0.6, 1), "SBP": (1.2, 2), "SDN": (0.6, 1), "SDP": (1.2, 2)}

netlists = {
    "rdff_schematic": ("cells/knot_rdff_1.spice", None),
    "tmr_schematic_drawn": ("cells/knot_tmrdff_1.spice", drawn),
    "tmr_schematic_proposed": ("cells/knot_tmrdff_1.spice", proposed),
    "rdff_extracted": ("build/extracted/knot_rdff_1.spice", None),
    "tmr_extracted_drawn": ("build/extracted/knot_tmrdff_1.spice", drawn),
    "tmr_extracted_proposed": ("build/extracted/knot_tmrdff_1.spice", proposed),
    "tmr_schematic_ratio": ("cells/knot_tmrdff_1.spice", ratio),
    "tmr_extracted_ratio": ("build/extracted/knot_tmrdff_1.spice", ratio),
}

processes = {"tt": ("mos_tt", "mos_tt"), "ss": ("mos_ss", "mos_ss"), "ff": ("mos_ff", "mos_ff"),
             "sf": ("mos_sf", "mos_sf"), "fs": ("mos_fs", "mos_fs"),
             "lvff_hvss": ("mos_ff", "mos_ss"), "lvss_hvff": ("mos_ss", "mos_ff")}
own = {"tt": (1.2, 25), "ss": (1.08, 125), "ff": (1.32, -40)}
bounds = [(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125)]

# The own points of ss and ff are also two of their bounds, so the 35 points of the set are 33 distinct runs.
sleep_set = list(dict.fromkeys(
    [(process, *own[process]) for process in ("tt", "ss", "ff")]
    + [(process, vdd, temp) for process in ("tt", "ss", "ff") for vdd, temp in bounds]
    + [(process, vdd, temp) for process in ("sf", "fs", "lvff_hvss", "lvss_hvff")
       for vdd, temp in [(1.2, 25)] + bounds]))
entry_set = [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40), ("ss", 1.08, -40),
             ("lvff_hvss", 1.08, -40), ("lvff_hvss", 1.08, 125), ("lvss_hvff", 1.32, 125)]
cost_set = [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)]

edges = {"31p": 31e-12, "4n18": 4.18e-9}
jobs = 3


def point_name(process, vdd, temp):
    return f"{process}_{vdd:.2f}V_{'m' if temp < 0 else ''}{abs(temp)}C"


# netlist copies

def sleep_role(fields):
    drain, gate, source = (field.lower() for field in fields[1:4])
    model = fields[5].lower()
    kind = "N" if model == "sg13_hv_nmos" else "P" if model == "sg13_hv_pmos" else None
    if kind and gate == "sleep" and "sleep_b" in (drain, source):
        return "SB" + kind
    if kind and gate == "sleep_b" and "sleep_d" in (drain, source):
        return "SD" + kind
    return None


def resize(fields, width, fingers):
    """Set the total width and finger count, scaling any extracted diffusion area and perimeter with the width."""
    values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    old = float(values["w"].rstrip("u"))
    output = next(index for index in (1, 3) if fields[index].lower() in ("sleep_b", "sleep_d"))
    for terminal, (area, perimeter) in ((1, ("ad", "pd")), (3, ("as", "ps"))):
        # A middle drain of two fingers is one region of a finger's width.
        scale = width / old / (fingers if terminal == output and fingers == 2 else 1)
        for key in (area, perimeter):
            if key in values:
                values[key] = f"{spice_number(values[key]) * scale:.6g}"
    values["w"] = f"{width}u"
    values["ng"] = str(fingers)
    return " ".join(fields[:6] + [f"{key}={value}" for key, value in values.items()])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def netlist_copy(name):
    source, sizes = netlists[name]
    lines = []
    found = set()
    for line in (root / source).read_text().splitlines():
        fields = line.split()
        role = sleep_role(fields) if len(fields) > 6 and fields[0][:1] in "Xx" else None
        if role:
            found.add(role)
            if sizes:
                line = resize(fields, *sizes[role])
        lines.append(line)
    if found != set(drawn):
        raise SystemExit(f"{source}: sleep inverter devices found {sorted(found)}")
    path = built / "netlists" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def metered_copy(name):
    """The copy with an ammeter in series with each supply side of the sleep inverters."""
    lines = []
    for line in netlist_copy(name).read_text().splitlines():
        fields = line.split()
        role = sleep_role(fields) if len(fields) > 6 and fields[0][:1] in "Xx" else None
        if role:
            rail = "vdd" if role.endswith("P") else "vss"
            for index in (1, 3):
                if fields[index].lower() == rail:
                    fields[index] = f"{rail}_sleep_inverters"
            line = " ".join(fields)
        elif line.lower().startswith(".ends"):
            lines += ["Vsleep_inverters_p vdd_sleep_inverters VDD 0", "Vsleep_inverters_n vss_sleep_inverters VSS 0"]
        lines.append(line)
    path = built / "netlists" / f"{name}_metered.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def copies(name):
    return ["a", "b", "c"] if name.startswith("tmr") else [""]


def subckt(name):
    return "knot_tmrdff_1" if name.startswith("tmr") else "knot_rdff_1"


# decks

def header(netlist, folder, process, vdd, temp):
    lv, hv = processes[process]
    return [f"* {folder.name}",
            f".lib cornerMOSlv.lib {lv}",
            f".lib cornerMOShv.lib {hv}",
            f".include {os.path.relpath(netlist, folder)}",
            f".temp {temp}",
            ".options method=gear",
            f"Vdd VDD 0 {vdd}",
            "Vss VSS 0 0",
            "S1 VGND VSS SLEEP 0 knot_footer_switch",
            ".model knot_footer_switch sw vt=0.6 vh=0.1 ron=1 roff=1e12",
            ".model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12"]


def initial(name, vdd, value):
    """The retention cells and slaves at the complement of the value to be written."""
    high, low = (vdd, 0) if value else (0, vdd)
    nodes = []
    for copy in copies(name):
        nodes += [f"v(x1.memorynode2{copy})={low}", f"v(x1.memorynode1{copy})={high}",
                  f"v(x1.memoryfeedback{copy})={high}", f"v(x1.slaveout{copy})={low}", f"v(x1.node3{copy})={high}"]
    return ".ic " + " ".join(nodes + [f"v(q)={low}"])


def ramp(start, level_from, level_to, edge):
    return f"{start:.6g} {level_from} {start + edge:.6g} {level_to}"


wake_sleep_at = 20e-9
wake_hold = (30e-9, 70e-9)
wake_at = 90e-9


def wake_deck(name, netlist, folder, process, vdd, temp, value, edge, start):
    end = wake_at + edge + 60e-9
    lines = header(netlist, folder, process, vdd, temp)
    lines += [f"Vd D 0 {vdd if value else 0}",
              f"Vclk CLK 0 pwl(0 0 {ramp(2e-9, 0, vdd, 50e-12)} {ramp(12e-9, vdd, 0, 50e-12)})",
              f"Vsleep SLEEP 0 pwl(0 {vdd} {ramp(wake_sleep_at, vdd, 0, edge)} {ramp(wake_at, 0, vdd, edge)})",
              f"Vhold hold_control 0 pwl(0 0 {ramp(wake_hold[0], 0, 1, 10e-12)} {ramp(wake_hold[1], 1, 0, 10e-12)})",
              f"X1 D CLK SLEEP Q VDD VSS VGND {subckt(name)}",
              "Cq Q 0 0.3p"]

    # forced start in the sleep
    if start == "held":
        held = ["VGND", "Q"] + [f"x1.{net}{copy}" for copy in copies(name)
                                for net in ("node3", "slaveout", "masterin", "masterout")]
        held += ["x1.voteb"] if name.startswith("tmr") else []
        lines += [f"Shold{index} {net} VDD hold_control 0 hold" for index, net in enumerate(held)]
    else:
        hit = start.removeprefix("upset").lstrip("_") or copies(name)[0]
        lines += [f"Supset_slaveout x1.slaveout{hit} VSS hold_control 0 hold",
                  f"Supset_node3 x1.node3{hit} VDD hold_control 0 hold"]

    lines += [initial(name, vdd, value), f".tran 10p {end:.6g} 0 50p"]
    half = vdd / 2
    check = end - 1e-9
    wake_window = f"from={wake_at:.6g} to={end:.6g}"
    for copy in copies(name):
        lines += [f".meas tran pre_m2{copy} find v(x1.memorynode2{copy}) at={wake_sleep_at - 1e-9:.6g}",
                  f".meas tran end_m2{copy} find v(x1.memorynode2{copy}) at={check:.6g}",
                  f".meas tran end_n3{copy} find v(x1.node3{copy}) at={check:.6g}",
                  f".meas tran end_so{copy} find v(x1.slaveout{copy}) at={check:.6g}",
                  f".meas tran worst_m2{copy} {'min' if value else 'max'} v(x1.memorynode2{copy}) {wake_window}",
                  f".meas tran worst_so{copy} {'min' if value else 'max'} v(x1.slaveout{copy}) {wake_window}",
                  f".meas tran t_n3{copy} trig v(sleep) val={half} rise=1 td={wake_at - 1e-9:.6g} "
                  f"targ v(x1.node3{copy}) val={half} {'fall' if value else 'rise'}=last"]
    lines += [f".meas tran end_q find v(q) at={check:.6g}",
              f".meas tran t_sb trig v(sleep) val={half} rise=1 td={wake_at - 1e-9:.6g} "
              f"targ v(x1.sleep_b) val={half} fall=1 td={wake_at - 1e-9:.6g}",
              f".meas tran t_sd trig v(sleep) val={half} rise=1 td={wake_at - 1e-9:.6g} "
              f"targ v(x1.sleep_d) val={half} rise=1 td={wake_at - 1e-9:.6g}",
              f".meas tran t_q trig v(sleep) val={half} rise=1 td={wake_at - 1e-9:.6g} "
              f"targ v(q) val={half} {'rise' if value else 'fall'}=last td={wake_at - 1e-9:.6g}",
              ".end"]
    return "\n".join(lines) + "\n"


def entry_deck(name, netlist, folder, process, vdd, temp, value, edge, width, delay):
    """CLK high for width, then SLEEP crossing half the supply delay after CLK does, or held high when delay is None."""
    clock_rise = 8e-9
    clock_fall = clock_rise + width
    lines = header(netlist, folder, process, vdd, temp)
    lines += [f"Vd D 0 {vdd if value else 0}",
              f"Vclk CLK 0 pwl(0 0 {ramp(clock_rise - 25e-12, 0, vdd, 50e-12)} "
              f"{ramp(clock_fall - 25e-12, vdd, 0, 50e-12)})",
              f"X1 D CLK SLEEP Q VDD VSS VGND {subckt(name)}",
              "Cq Q 0 0.3p"]
    if delay is None:
        lines.append(f"Vsleep SLEEP 0 {vdd}")
        check = clock_fall + 30e-9
    else:
        sleep_fall = clock_fall + delay - edge / 2
        lines.append(f"Vsleep SLEEP 0 pwl(0 {vdd} {ramp(sleep_fall, vdd, 0, edge)})")
        check = max(clock_fall, sleep_fall + edge) + 40e-9
    lines += [initial(name, vdd, value), f".tran 10p {check + 1e-9:.6g} 0 50p"]
    for copy in copies(name):
        lines += [f".meas tran end_m2{copy} find v(x1.memorynode2{copy}) at={check:.6g}",
                  f".meas tran end_m1{copy} find v(x1.memorynode1{copy}) at={check:.6g}"]
    lines += [f".meas tran end_q find v(q) at={check:.6g}", ".end"]
    return "\n".join(lines) + "\n"


def cost_deck(name, netlist, folder, process, vdd, temp, edge):
    """SLEEP falls at 5 ns and rises at 45 ns, CLK low, D high and a stored 1, Q open."""
    lines = header(netlist, folder, process, vdd, temp)
    lines += [f"Vd D 0 {vdd}", "Vclk CLK 0 0",
              f"Vsleep SLEEP 0 pwl(0 {vdd} {ramp(5e-9, vdd, 0, edge)} {ramp(45e-9, 0, vdd, edge)})",
              f"X1 D CLK SLEEP Q VDD VSS VGND {subckt(name)}",
              initial(name, vdd, 0),
              ".tran 5p 85n 0 20p",
              ".meas tran charge_sleep_fall integ i(vsleep) from=4.5n to=25n",
              ".meas tran charge_sleep_rise integ i(vsleep) from=44.5n to=65n",
              ".meas tran charge_vdd_fall integ i(vdd) from=4.5n to=25n",
              ".meas tran charge_vdd_rise integ i(vdd) from=44.5n to=65n",
              ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(name, netlist, folder, process, vdd, temp, awake):
    """An operating point with SLEEP held, read only at the sleep inverters' ammeters.

    The cell's own total is not read, because with CLK low the retention loops are closed and a nodeset does not pin
    them, so some operating points settle with a retention cell at its metastable point."""
    lines = header(netlist, folder, process, vdd, temp)[:-3]
    lines += ["Vvgnd VGND VSS 0" if awake else "Rvgnd VGND VSS 1e12",
              f"Vd D 0 {vdd}", "Vclk CLK 0 0", f"Vsleep SLEEP 0 {vdd if awake else 0}",
              f"X1 D CLK SLEEP Q VDD VSS VGND {subckt(name)}",
              "Rq Q VSS 1e12",
              ".control", "op", "print i(v.x1.vsleep_inverters_p) i(v.x1.vsleep_inverters_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(name, netlist, folder, process, vdd, temp):
    """A DC sweep of SLEEP on the two sleep inverters alone, taken from the netlist copy."""
    lines = header(netlist, folder, process, vdd, temp)[1:3] + [f".temp {temp}", f"Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 6 and fields[0][:1] in "Xx" and sleep_role(fields):
            lines.append(line)
    lines += ["Vsleep SLEEP 0 0",
              f".dc Vsleep 0 {vdd} 1m",
              f".meas dc trip_sb when v(sleep_b)={vdd / 2} fall=1",
              f".meas dc trip_sd when v(sleep_d)={vdd / 2} rise=1",
              ".end"]
    return "\n".join([f"* {folder.name}"] + lines) + "\n"


# runs

measure = re.compile(r"^\s*([a-z_0-9.()#-]+)\s*=\s*([-+0-9.e]+)", re.I)


def simulate(folder, text, deck="deck.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck).write_text(text)
    environment = {key: value for key, value in os.environ.items() if key != "PDK"}
    environment["OMP_NUM_THREADS"] = "1"
    log_path = folder / ("run.log" if deck == "deck.sp" else Path(deck).stem + ".log")
    with open(log_path, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    log = log_path.read_text(errors="replace").replace("\r", "\n")

    # a failed measure is a missing value, anything else that ngspice calls an error stops the review
    problems = [line for line in log.splitlines()
                if re.search(r"error|timestep too small|singular matrix|IC on non-existent node", line, re.I)
                and "measure" not in line.lower() and "Reference value" not in line]
    if status != 0 or problems:
        raise RuntimeError(f"{folder}: ngspice status {status}, {problems[:3]}")
    values = {}
    for line in log.splitlines():
        found = measure.match(line)
        if found and "failed" not in line:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def run_all(cases):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: {**case["key"], **simulate(case["folder"], case["deck"])}, cases))


def near(level, target, vdd):
    return level is not None and abs(level - target) <= 0.1 * vdd


# studies

def study_wake(names, starts=(("held", 0), ("held", 1), ("upset", 1))):
    cases = []
    for name in names:
        netlist = netlist_copy(name)
        for process, vdd, temp in sleep_set:
            point = point_name(process, vdd, temp)
            for edge_name, edge in edges.items():
                for start, value in starts:
                    folder = built / "wake" / name / point / f"{start}_{value}_{edge_name}"
                    cases.append({"key": {"netlist": name, "point": point, "vdd": vdd, "edge": edge_name,
                                          "start": start, "value": value},
                                  "folder": folder,
                                  "deck": wake_deck(name, netlist, folder, process, vdd, temp, value, edge, start)})
    results = run_all(cases)
    for result in results:
        vdd, value = result["vdd"], result["value"]
        levels = []
        for copy in copies(result["netlist"]):
            levels += [(result.get(f"pre_m2{copy}"), value * vdd), (result.get(f"end_m2{copy}"), value * vdd),
                       (result.get(f"end_so{copy}"), value * vdd), (result.get(f"end_n3{copy}"), (1 - value) * vdd)]
        levels.append((result.get("end_q"), value * vdd))
        result["pass"] = all(near(level, target, vdd) for level, target in levels)
    return results


def study_upset_copies(names):
    return study_wake(names, (("upset_b", 1), ("upset_c", 1)))


def bisect(passes, low, high, steps):
    """The least value in [low, high] that passes, by a fixed count of halvings, or None when high fails."""
    if not passes(high):
        return None
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def captured(result, name, vdd, value):
    levels = []
    for copy in copies(name):
        levels += [(result.get(f"end_m2{copy}"), value * vdd), (result.get(f"end_m1{copy}"), (1 - value) * vdd)]
    return all(near(level, target, vdd) for level, target in levels)


def study_entry(names):
    copied = {name: netlist_copy(name) for name in names}

    def search(task):
        name, process, vdd, temp, value = task
        netlist = copied[name]
        point = point_name(process, vdd, temp)
        base = built / "entry" / name / point / f"stored_{value}"
        count = [0]

        def trial(kind, edge, width, delay):
            count[0] += 1
            folder = base / f"{count[0]:02d}_{kind}"
            text = entry_deck(name, netlist, folder, process, vdd, temp, value, edge, width, delay)
            return simulate(folder, text)

        def width_passes(width):
            result = trial("width", 31e-12, width, None)
            return captured(result, name, vdd, value) and near(result.get("end_q"), value * vdd, vdd)

        least_width = bisect(width_passes, 0.05e-9, 8e-9, 8)
        width = 1.25 * least_width
        found = {"netlist": name, "point": point, "value": value, "least_width": least_width, "width": width}
        for edge_name, edge in edges.items():
            def delay_passes(delay):
                return captured(trial(f"delay_{edge_name}", edge, width, delay), name, vdd, value)

            found[f"least_delay_{edge_name}"] = bisect(delay_passes, -3e-9, 3e-9, 8)
        return found

    tasks = [(name, *point, value) for name in names for point in entry_set for value in (0, 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(search, tasks))


def study_costs(names):
    cases = []
    for name in names:
        netlist = netlist_copy(name)
        metered = metered_copy(name)
        for process, vdd, temp in cost_set:
            point = point_name(process, vdd, temp)
            for edge_name, edge in edges.items():
                folder = built / "costs" / name / point / f"pin_{edge_name}"
                cases.append({"key": {"netlist": name, "point": point, "vdd": vdd, "kind": "pin", "edge": edge_name},
                              "folder": folder, "deck": cost_deck(name, netlist, folder, process, vdd, temp, edge)})
            for leak_temp in (25, 110):
                for awake in (0, 1):
                    state = "awake" if awake else "asleep"
                    folder = built / "costs" / name / point / f"leakage_{leak_temp}C_{state}"
                    cases.append({"key": {"netlist": name, "point": point, "vdd": vdd, "kind": "leakage",
                                          "temp": leak_temp, "awake": awake},
                                  "folder": folder,
                                  "deck": leakage_deck(name, metered, folder, process, vdd, leak_temp, awake)})
    return run_all(cases)


def study_trip(names):
    cases = []
    for name in names:
        netlist = netlist_copy(name)
        for process, vdd, temp in sleep_set:
            point = point_name(process, vdd, temp)
            folder = built / "trip" / name / point
            cases.append({"key": {"netlist": name, "point": point, "vdd": vdd}, "folder": folder,
                          "deck": trip_deck(name, netlist, folder, process, vdd, temp)})
    return run_all(cases)


def trace(folder, copy, times):
    """Rerun one case of the wake or upset_copies study and print its nodes at the given times in ns."""
    nets = ["v(sleep)", "v(x1.sleep_b)", "v(x1.sleep_d)"] + [f"v(x1.{net}{copy})" for net in
                                                             ("node3", "slaveout", "memorynode1", "memorynode2")]
    text = (folder / "deck.sp").read_text().replace("\n.end\n", "\n")
    text += "\n".join([".control", "run", "wrdata trace.txt " + " ".join(nets), ".endc", ".end"]) + "\n"
    simulate(folder, text, "trace.sp")
    rows = [[float(field) for field in line.split()] for line in (folder / "trace.txt").read_text().splitlines()
            if line.strip()]
    print("    ns  " + " ".join(f"{net[2:-1].removeprefix('x1.'):>13}" for net in nets))
    for time in times:
        row = min(rows, key=lambda row: abs(row[0] - time * 1e-9))
        print(f"{time:7.2f} " + " ".join(f"{row[2 * index + 1]:13.3f}" for index in range(len(nets))))


# reports

def report_wake(results):
    print("restore failures")
    for result in results:
        if not result["pass"]:
            worst = min(result.get(f"worst_m2{copy}", math.nan) for copy in copies(result["netlist"]))
            print(f"  {result['netlist']:24} {result['point']:22} {result['start']:5} stored {result['value']} "
                  f"{result['edge']:5} lowest MemoryNode2 {worst:.3f} V")
    print("passes per netlist, start and edge")
    for name in dict.fromkeys(result["netlist"] for result in results):
        for start, value in dict.fromkeys((result["start"], result["value"]) for result in results):
            for edge in edges:
                chosen = [result for result in results if result["netlist"] == name and result["start"] == start
                          and result["value"] == value and result["edge"] == edge]
                if chosen:
                    print(f"  {name:24} {start:7} {value} {edge:5} {sum(r['pass'] for r in chosen)}/{len(chosen)}")

    print("upset start, runs where Q or a copy that was not hit ends away from the stored value")
    for result in results:
        if result["start"].startswith("upset") and result["netlist"].startswith("tmr"):
            hit = result["start"].removeprefix("upset").lstrip("_") or "a"
            levels = [result.get("end_q")] + [result.get(f"end_m2{copy}") for copy in "abc" if copy != hit]
            if not all(near(level, result["vdd"], result["vdd"]) for level in levels):
                print(f"  {result['netlist']:24} {result['start']:8} {result['point']:22} {result['edge']}")

    print("SLEEP_D after SLEEP on the wake, held start, TMR less knot_rdff_1 (ns)")
    for value in (1, 0):
        timing = {(r["netlist"], r["point"], r["edge"]): r for r in results
                  if r["start"] == "held" and r["value"] == value}
        for kind in ("schematic", "extracted"):
            for sizes in ("drawn", "proposed", "ratio"):
                for edge in edges:
                    rows = [(timing[(f"tmr_{kind}_{sizes}", point, edge)]["t_sd"]
                             - timing[(f"rdff_{kind}", point, edge)]["t_sd"], point)
                            for (name, point, each) in timing if name == f"rdff_{kind}" and each == edge
                            and (f"tmr_{kind}_{sizes}", point, edge) in timing]
                    if rows:
                        low, high = min(rows), max(rows)
                        earlier = sum(1 for difference, _ in rows if difference < 0)
                        print(f"  stored {value} {kind:9} {sizes:8} {edge:5} least {low[0] * 1e9:+.3f} at {low[1]}, "
                              f"most {high[0] * 1e9:+.3f} at {high[1]}, earlier at {earlier} of {len(rows)}")

    print("wake figures at the three corners, held start (ns)")
    for result in results:
        if result["start"] == "held" and result["point"] in [point_name(*point) for point in cost_set]:
            figures = " ".join(f"{key} {result[key] * 1e9:.3f}" for key in ("t_sb", "t_sd", "t_q") if key in result)
            print(f"  {result['netlist']:24} {result['point']:22} {result['value']} {result['edge']:5} {figures}")

    print("least MemoryNode2 of a stored 1 in the wake over the sleep set (V)")
    for name in dict.fromkeys(result["netlist"] for result in results):
        for start in ("held", "upset"):
            for edge in edges:
                chosen = [(min(r.get(f"worst_m2{copy}", math.nan) for copy in copies(name)), r["point"])
                          for r in results if r["netlist"] == name and r["start"] == start and r["value"] == 1
                          and r["edge"] == edge]
                low = min(chosen)
                print(f"  {name:24} {start:5} {edge:5} {low[0]:.3f} at {low[1]}")


def report_entry(results):
    for result in results:
        figures = " ".join(f"{key} {result[key] * 1e9:.3f}" if result[key] is not None else f"{key} none"
                           for key in ("least_width", "least_delay_31p", "least_delay_4n18"))
        print(f"  {result['netlist']:24} {result['point']:22} stored {result['value']} {figures}")


def report_costs(results):
    for result in results:
        if result["kind"] == "pin":
            vdd = result["vdd"]
            print(f"  {result['netlist']:24} {result['point']:22} pin {result['edge']:5} "
                  f"SLEEP fall {abs(result['charge_sleep_fall']) / vdd * 1e15:.2f} fF "
                  f"rise {abs(result['charge_sleep_rise']) / vdd * 1e15:.2f} fF, "
                  f"VDD charge fall {abs(result['charge_vdd_fall']) * 1e15:.1f} fC "
                  f"rise {abs(result['charge_vdd_rise']) * 1e15:.1f} fC")
    for result in results:
        if result["kind"] == "leakage":
            state = "awake" if result["awake"] else "asleep"
            print(f"  {result['netlist']:24} {result['point']:22} {result['temp']:3} C {state:6} sleep inverters "
                  f"{abs(result['i(v.x1.vsleep_inverters_p)']) * 1e12:8.3f} pA from VDD "
                  f"{abs(result['i(v.x1.vsleep_inverters_n)']) * 1e12:8.3f} pA to VSS")


def report_trip(results):
    for name in dict.fromkeys(result["netlist"] for result in results):
        for result in results:
            if result["netlist"] == name:
                print(f"  {name:24} {result['point']:22} SLEEP_B at SLEEP {result.get('trip_sb', math.nan):.3f} V, "
                      f"SLEEP_D at SLEEP {result.get('trip_sd', math.nan):.3f} V")


keys = {"wake": ("netlist", "point", "edge", "start", "value"),
        "upset_copies": ("netlist", "point", "edge", "start", "value"),
        "entry": ("netlist", "point", "value"),
        "costs": ("netlist", "point", "kind", "edge", "temp", "awake"),
        "trip": ("netlist", "point")}
reports = {"wake": report_wake, "upset_copies": report_wake, "entry": report_entry, "costs": report_costs,
           "trip": report_trip}
studies = {"wake": study_wake, "upset_copies": study_upset_copies, "entry": study_entry, "costs": study_costs,
           "trip": study_trip}
default_netlists = {
    "wake": list(netlists),
    "upset_copies": ["tmr_extracted_drawn", "tmr_extracted_proposed", "tmr_extracted_ratio"],
    "entry": ["tmr_extracted_drawn", "tmr_extracted_proposed", "tmr_extracted_ratio"],
    "costs": list(netlists),
    "trip": ["rdff_schematic", "tmr_schematic_drawn", "tmr_schematic_proposed", "tmr_schematic_ratio"],
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=studies)
    parser.add_argument("--report", action="store_true", help="print the tables of every run of the study so far")
    parser.add_argument("--netlist", action="append", choices=netlists)
    parser.add_argument("--point", action="append", help="limit the sleep set to these point names")
    parser.add_argument("--trace", help="a run folder of the study to rerun with its nodes printed")
    parser.add_argument("--copy", default="", help="the copy whose nodes --trace prints (a, b or c)")
    parser.add_argument("--at", type=float, nargs="+", help="times in ns for --trace")
    arguments = parser.parse_args()
    if arguments.trace:
        trace(root / arguments.trace, arguments.copy, arguments.at)
        return
    if arguments.point:
        global sleep_set, entry_set, cost_set
        sleep_set = [point for point in sleep_set if point_name(*point) in arguments.point]
        entry_set = [point for point in entry_set if point_name(*point) in arguments.point]
        cost_set = [point for point in cost_set if point_name(*point) in arguments.point]
    if arguments.report:
        merged = {}
        # the upset copies are judged against knot_rdff_1's upset start, which the wake study holds
        sources = ["wake", "upset_copies"] if arguments.study == "upset_copies" else [arguments.study]
        for path in [path for source in sources for path in sorted(built.glob(f"{source}*.json"))]:
            for result in json.loads(path.read_text()):
                merged[tuple((key, result[key]) for key in keys[arguments.study] if key in result)] = result
        reports[arguments.study](list(merged.values()))
        return
    results = studies[arguments.study](arguments.netlist or default_netlists[arguments.study])
    built.mkdir(parents=True, exist_ok=True)
    suffix = "".join(f"_{name}" for name in arguments.netlist or []) + ("_partial" if arguments.point else "")
    path = built / f"{arguments.study}{suffix}.json"
    path.write_text(json.dumps(results, indent=1))
    print(path.relative_to(root), len(results), "results")


if __name__ == "__main__":
    main()
