# =============================================================================
# test_noise_bench.py  noise bench against a hand calculation
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kakapo_sizer import comparator, kit
from kakapo_sizer.errors import KakapoError


ROOT       = Path(__file__).resolve().parents[1]
BOLTZMANN  = 1.380649e-23
KELVIN     = 300.15
GAMMA      = 0.75       # long-channel pair near weak inversion


# ---------------------------------------------------------------- run at tt


def run_bench(folder):
    process = kit.resolve("sky130A")
    init = (process.root / "libs.tech" / "combined" / "spinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(f".lib {process.models} tt\n.temp 27\n.param vdd=1.8\n")
    netlist = folder / "comparator.spice"
    netlist.write_text(comparator.netlist())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "comparator_noise.py")], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


# ---------------------------------------------------------------- hand calculation


def test_noise_agrees_with_thermal_noise_of_the_pair(tmp_path):
    # Two input devices, each 4kT gamma / gm at its gate, over the noise
    # bandwidth 1 / (2 T_int) of an integrator; flicker noise adds a little.
    figures = run_bench(tmp_path)
    density = 2 * 4 * BOLTZMANN * KELVIN * GAMMA / (figures["gm_us"] * 1e-6)
    expected = math.sqrt(density / (2 * figures["t_int_ns"] * 1e-9)) * 1e6
    assert 0.9 <= figures["noise_uv"] / expected <= 1.45, (figures, expected)


def test_noise_bench_fails_without_its_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "comparator_noise.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot read the netlist" in done.stderr
    assert "noise_uv" not in done.stdout


# ---------------------------------------------------------------- common mode


def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("comparator_noise", ROOT / "benches" / "comparator_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_common_mode_follows_signoff(monkeypatch):
    module = bench_module()
    monkeypatch.delenv("SIGNOFF_CM", raising=False)
    assert module.common() == 0.22
    monkeypatch.setenv("SIGNOFF_CM", "0.38")
    assert module.common() == 0.38


def test_garbled_common_mode_fails(monkeypatch):
    module = bench_module()
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_CM", "1.62")
    assert module.common() == 1.62
    for text in ("wide", "1.63", "-0.01"):
        monkeypatch.setenv("SIGNOFF_CM", text)
        with pytest.raises(KakapoError, match="SIGNOFF_CM"):
            module.common()
