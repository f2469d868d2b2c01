import os
import stat

import pytest


def ramp(points, step=1e-10):
    """A waveform through the given (time, level) points, straight between them and sampled every step."""
    times, values = [], []
    for (start, level), (end, next_level) in zip(points, points[1:]):
        count = max(1, round((end - start) / step))
        for index in range(count):
            times.append(start + (end - start) * index / count)
            values.append(level + (next_level - level) * index / count)
    times.append(points[-1][0])
    values.append(points[-1][1])
    return times, values


def signoff_environment(monkeypatch, folder, header, netlist, **settings):
    """Writes the header and netlist into folder and sets what signoff passes a command bench.

    Each setting names a SIGNOFF_ variable in lower case, and None unsets it."""
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    for name, value in settings.items():
        if value is None:
            monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Installs an ngspice that runs the given script, shell unless another interpreter is named."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(script, interpreter="/bin/sh"):
        path = folder / "ngspice"
        path.write_text(f"#!{interpreter}\n{script}")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)

    return install
