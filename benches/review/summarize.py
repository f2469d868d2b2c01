import pathlib
import re
import sys

runs = pathlib.Path(__file__).resolve().parent / "../../build/runs"


def results(prefix):
    rows = []
    for log in sorted(runs.glob(f"{prefix}_*/run.log")):
        corner = log.parent.name[len(prefix) + 1:]
        if not re.fullmatch(r"(tt|ss|ff|sf|fs|lvff_hvss|lvss_hvff)_\d+v_m?\d+c", corner):
            continue
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("result "):
                fields = dict(item.split("=", 1) for item in line.split()[1:])
                rows.append((corner, fields))
    return rows


if __name__ == "__main__":
    prefix = sys.argv[1]
    show = sys.argv[2:]
    for corner, fields in results(prefix):
        keys = [key for key in fields if not show or key in show]
        print(f"{corner:24s} " + " ".join(f"{key}={fields[key]}" for key in keys))
