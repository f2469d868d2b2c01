import itertools
import pathlib
import sys

here = pathlib.Path(__file__).resolve().parent

# decks and resized netlists are built files, written under build/review
built = here.parents[1] / "build" / "review"
cell = here / "../../cells/knot_rdff_1.spice"

processes = [("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("sf", "sf"), ("fs", "fs"), ("ff", "ss"), ("ss", "ff")]
conditions = [(1.20, 25)] + list(itertools.product((1.08, 1.32), (-40, 125)))
every_corner = [(lv, hv, vdd, temp) for (lv, hv) in processes for (vdd, temp) in conditions]
crossed_corners = [(lv, hv, vdd, temp) for (lv, hv) in (("ff", "ss"), ("ss", "ff")) for (vdd, temp) in conditions]
write_corners = [("ss", "ss", 1.08, 125)] + crossed_corners
hot_corners = [("tt", "tt", 1.08, 125), ("ff", "ss", 1.08, 125)]
trace_corners = [("ff", "ss", 1.08, -40), ("ff", "ss", 1.08, 125), ("tt", "tt", 1.08, -40)]

pullup = {"XIFRP": {"w": "1.5u"}, "XIFBP": {"w": "1.5u"}}
keeper = {"XKEEP": {"w": "0.15u", "l": "1.0u"}}
slow_sleep_d = {"XSDP": {"w": "0.3u", "l": "1.2u"}}
variants = {
    "pullup1p5": pullup,
    "keeper_plan": keeper,
    "pullup1p5_keeper_plan": {**pullup, **keeper},
    "slow_sleep_d": slow_sleep_d,
    "pullup1p5_slow_sleep_d": {**pullup, **slow_sleep_d},
}

wake_fields = {"EDGES": "100p 4.18n", "STARTS": "1 2 3"}
keeper_fields = {"EDGES": "100p 4.18n", "STARTS": "3"}
groups = {
    "wake": [("wake", "wake.sp.in", every_corner, wake_fields, None),
             ("wake_pullup1p5", "wake.sp.in", every_corner, wake_fields, "pullup1p5")],
    "keeper": [("keeper", "wake.sp.in", every_corner, keeper_fields, None),
               ("keeper_plan", "wake.sp.in", every_corner, keeper_fields, "keeper_plan"),
               ("keeper_pullup1p5", "wake.sp.in", every_corner, keeper_fields, "pullup1p5"),
               ("keeper_pullup1p5_plan", "wake.sp.in", every_corner, keeper_fields, "pullup1p5_keeper_plan"),
               ("keeper_fight", "keeper_fight.sp.in", every_corner, {}, None),
               ("keeper_trace", "keeper_trace.sp.in", trace_corners, {"EDGES": "100p 4.18n"}, None),
               ("keeper_trace_pullup1p5_plan", "keeper_trace.sp.in", trace_corners, {"EDGES": "100p 4.18n"},
                "pullup1p5_keeper_plan")],
    "slow_sleep_d": [("wake_slow_sleep_d", "wake.sp.in", every_corner, wake_fields, "slow_sleep_d"),
                     ("wake_pullup1p5_slow_sleep_d", "wake.sp.in", every_corner, wake_fields,
                      "pullup1p5_slow_sleep_d")],
    "min_pulse": [("min_pulse", "min_pulse.sp.in", write_corners, {}, None),
                  ("min_pulse_pullup1p5", "min_pulse.sp.in", write_corners, {}, "pullup1p5"),
                  ("min_pulse_scan", "min_pulse_scan.sp.in", [("ff", "ss", 1.32, 125), ("ss", "ff", 1.08, -40)],
                   {}, None)],
    "long_sleep": [("long_sleep", "long_sleep.sp.in", every_corner,
                    {"WAKE_AT": "1m", "METHOD": "gear", "STEP": "100e-9"}, None)],
    "numerics": [(f"numerics_{method}_{label}", "long_sleep.sp.in", hot_corners,
                  {"WAKE_AT": "1m", "METHOD": method, "STEP": step}, None)
                 for method, step, label in (("trap", "100e-9", "100ns"), ("trap", "20e-9", "20ns"),
                                             ("gear", "100e-9", "100ns"), ("gear", "1e-6", "1us"))],
}


def name(lv, hv, vdd, temp):
    process = lv if lv == hv else f"lv{lv}_hv{hv}"
    return f"{process}_{round(vdd * 100)}v_{'m' if temp < 0 else ''}{abs(temp)}c"


def write(folder, template, corners, fields):
    text = (here / template).read_text()
    out = built / folder
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.sp"):
        old.unlink()
    for lv, hv, vdd, temp in corners:
        deck = text.replace("@LV@", lv).replace("@HV@", hv)
        deck = deck.replace("@VDD@", f"{vdd:.2f}").replace("@TEMP@", str(temp))
        for key, value in fields.items():
            deck = deck.replace(f"@{key}@", value)
        (out / f"{folder}_{name(lv, hv, vdd, temp)}.sp").write_text(deck)


def write_variant(label, changes):
    lines = cell.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in changes:
            for key, value in changes[words[0]].items():
                words = [f"{key}={value}" if word.startswith(key + "=") else word for word in words]
            lines[index] = " ".join(words)
    out = built / "netlists"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{label}.spice").write_text("\n".join(lines) + "\n")


def main():
    for label, changes in variants.items():
        write_variant(label, changes)
    chosen = sys.argv[1:] or list(groups)
    for group in chosen:
        for folder, template, corners, fields, netlist in groups[group]:
            write(folder, template, corners, fields)
            path = built / "netlists" / f"{netlist}.spice" if netlist else cell
            root = here.parents[1]
            print(f"{(built / folder).relative_to(root)} {path.resolve().relative_to(root)}")


if __name__ == "__main__":
    main()
