# ----------------------------------------------------------------------------
# test_bench.py: loop gain from the two injection runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from test_measure import probe_readings

from ductrim import bench, loop_coupling
from ductrim.runner import BenchError


class InjectionRuns:
    """Stands in for a runner: writes both injection tables of a known loop."""

    def __init__(self, folder, vref_current=1.2, current_points=None):
        self.folder = folder
        self.vref_current = vref_current
        self.current_points = current_points
        self.control = []

    def simulate(self, title, circuit, control, code, outputs=(), power_up=None):
        self.control = control
        frequency = np.logspace(-1, 8, 37)
        gain = 1e4 / (1 + 1j * frequency / 10)
        load = 1 / (2j * np.pi * frequency * 5e-12)
        driver_v, load_v, probe_i = probe_readings(gain, 50e3, load)
        voltage = np.column_stack([frequency, driver_v.real, driver_v.imag, frequency, load_v.real, load_v.imag])
        points = self.current_points or len(frequency)
        current = np.column_stack([frequency, probe_i.real, probe_i.imag])[:points]
        np.savetxt(self.folder / outputs[0], voltage)
        np.savetxt(self.folder / outputs[1], current)
        self.expected = gain * load / (load + 50e3)
        return f"vref_op = 1.2\nvref_op_current = {self.vref_current}\n"


def test_loop_gain_from_both_runs(tmp_path):
    runs = InjectionRuns(tmp_path)
    vref, frequency, loop_gain = bench.tian_response(runs, "loop_16", bench.TIAN, 16)
    assert vref == 1.2
    assert frequency[0] == pytest.approx(0.1)
    assert loop_gain == pytest.approx(runs.expected, rel=1e-9)


def test_current_injection_runs_after_the_voltage_run(tmp_path):
    runs = InjectionRuns(tmp_path)
    bench.tian_response(runs, "loop_16", bench.TIAN, 16)
    control = runs.control
    voltage_write = next(index for index, line in enumerate(control) if "v(out) v(vref)" in line)
    current_write = next(index for index, line in enumerate(control) if "i(vprobe)" in line)
    assert voltage_write < control.index("alter vprobe acmag=0") < current_write
    assert voltage_write < control.index("alter iprobe acmag=1") < current_write
    assert bench.TIAN.body.count("bgr_amp") == 1
    assert "Vprobe    out      vref   dc 0 ac 1" in bench.TIAN.body
    assert "Iprobe    0        vref   dc 0 ac 0" in bench.TIAN.body


def test_runs_from_different_points_give_no_figure(tmp_path):
    with pytest.raises(BenchError, match="do not share an operating point"):
        bench.tian_response(InjectionRuns(tmp_path, vref_current=1.19), "loop_16", bench.TIAN, 16)


def test_runs_of_different_length_give_no_figure(tmp_path):
    with pytest.raises(BenchError, match="different frequency points"):
        bench.tian_response(InjectionRuns(tmp_path, current_points=30), "loop_16", bench.TIAN, 16)


# ----------------------------------------------------------------------------
# coupled form of the probe
# ----------------------------------------------------------------------------
def test_coupled_form_shares_only_supply_en_and_trim():
    lines = loop_coupling.COUPLED.body.splitlines()
    injections = [line.split() for line in lines if line.startswith(("Vprobe", "Iprobe"))]
    assert [(words[0], words[-1]) for words in injections] == [
        ("Vprobe_v", "1"), ("Iprobe_v", "0"), ("Vprobe_i", "0"), ("Iprobe_i", "1")]
    nodes = {suffix: {word for line in lines if line.split()[0].endswith(f"_{suffix}") for word in line.split()[1:]}
             for suffix in ("v", "i")}
    assert nodes["v"] & nodes["i"] >= {"vdd", "en", "trim0", "trim4"}
    assert not any(node.endswith("_v") for node in nodes["i"])
    assert sum(line.startswith("Vsupply") for line in lines) == 1
