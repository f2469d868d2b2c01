import itertools
import pathlib
import sys

here = pathlib.Path(__file__).resolve().parent

processes = [("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("sf", "sf"), ("fs", "fs"), ("ff", "ss"), ("ss", "ff")]
conditions = [(1.20, 25)] + list(itertools.product((1.08, 1.32), (-40, 125)))
crossed = [("ff", "ss"), ("ss", "ff")]


def name(lv, hv, vdd, temp):
    process = lv if lv == hv else f"lv{lv}_hv{hv}"
    return f"{process}_{round(vdd * 100)}v_{'m' if temp < 0 else ''}{abs(temp)}c"


def write(template, folder, corners, **fields):
    text = (here / template).read_text()
    out = here / folder
    out.mkdir(exist_ok=True)
    for old in out.glob("*.sp"):
        old.unlink()
    for lv, hv, vdd, temp in corners:
        deck = text.replace("@LV@", lv).replace("@HV@", hv)
        deck = deck.replace("@VDD@", f"{vdd:.2f}").replace("@TEMP@", str(temp))
        for key, value in fields.items():
            deck = deck.replace(f"@{key}@", value)
        prefix = folder.rstrip("/").split("/")[-1]
        (out / f"{prefix}_{name(lv, hv, vdd, temp)}.sp").write_text(deck)


every_corner = [(lv, hv, vdd, temp) for (lv, hv) in processes for (vdd, temp) in conditions]
crossed_corners = [(lv, hv, vdd, temp) for (lv, hv) in crossed for (vdd, temp) in conditions]
write_corners = [("ss", "ss", 1.08, 125)] + crossed_corners

def variant(folder, changes):
    text = (here / "../../cells/knot_rdff_1.spice").read_text().splitlines()
    for device, values in changes.items():
        for index, line in enumerate(text):
            if line.startswith(device + " "):
                words = line.split()
                for key, value in values.items():
                    words = [f"{key}={value}" if word.startswith(key + "=") else word for word in words]
                text[index] = " ".join(words)
    out = here / "netlists"
    out.mkdir(exist_ok=True)
    (out / f"{folder}.spice").write_text("\n".join(text) + "\n")


variant("pullup1p5", {"XIFRP": {"w": "1.5u"}, "XIFBP": {"w": "1.5u"}})
variant("keeper_plan", {"XKEEP": {"w": "0.15u", "l": "1.0u"}})
variant("pullup1p5_keeper_plan", {"XIFRP": {"w": "1.5u"}, "XIFBP": {"w": "1.5u"}, "XKEEP": {"w": "0.15u", "l": "1.0u"}})

if __name__ == "__main__":
    which = sys.argv[1:] or ["wake"]
    if "wake" in which:
        write("wake.sp.in", "wake", every_corner, EDGES="100p 4.18n", STARTS="1 2 3")
    if "wake_pullup1p5" in which:
        write("wake.sp.in", "wake_pullup1p5", every_corner, EDGES="100p 4.18n", STARTS="1 2 3")
    if "keeper" in which:
        for folder in ("keeper", "keeper_plan", "keeper_pullup1p5", "keeper_pullup1p5_plan"):
            write("wake.sp.in", folder, every_corner, EDGES="100p 4.18n", STARTS="3")
    if "keeper_trace" in which:
        for folder in ("keeper_trace", "keeper_trace_pullup1p5_plan"):
            write("keeper_trace.sp.in", folder, [("ff", "ss", 1.08, -40), ("ff", "ss", 1.08, 125), ("tt", "tt", 1.08, -40)], EDGES="100p 4.18n")
    if "long_sleep" in which:
        write("long_sleep.sp.in", "long_sleep", every_corner, WAKE_AT="1m")
    if "keeper_fight" in which:
        write("keeper_fight.sp.in", "keeper_fight", every_corner)
    if "min_pulse_scan" in which:
        write("min_pulse_scan.sp.in", "min_pulse_scan", [("ff", "ss", 1.32, 125), ("ss", "ff", 1.08, -40)])
    if "min_pulse" in which:
        for folder in ("min_pulse", "min_pulse_pullup1p5"):
            write("min_pulse.sp.in", folder, write_corners)
