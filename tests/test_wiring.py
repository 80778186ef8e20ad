import subprocess
import sys
from pathlib import Path

import pytest

from measure import wiring
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* two columns of an extracted bank
Xcolumn1 a b c cell
Cw0 xcolumn1_xcomparator_set_n dvdd 2e-15
Cw1 xcolumn2_xcomparator_set_n dvdd 3f
Cw2 xcolumn1_xcomparator_set_n clk_sample 1.5e-15
Cw3 xcolumn2_xcomparator_reset_n clk_sample 0.5e-15
Cw4 t1 vss 4e-15
Cw5 t2 xcolumn2_xcomparator_set_n 1e-15
C6 xcolumn1_xcomparator_set_n vss 9e-15
"""


def write(tmp_path, text, name="bank.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# sums of a known netlist
def test_types_sum_over_columns(tmp_path):
    totals = wiring.by_type(wiring.read_wiring(write(tmp_path, NETLIST)))
    assert totals["xcomparator_set_n"] == pytest.approx(7.5e-15)
    assert totals["xcomparator_reset_n"] == pytest.approx(0.5e-15)
    assert totals["clk_sample"] == pytest.approx(2e-15)
    assert totals["t"] == pytest.approx(5e-15)
    assert "dvdd" not in totals and "vss" not in totals


def test_coupling_reads_both_orders(tmp_path):
    wires = wiring.read_wiring(write(tmp_path, NETLIST))
    set_n = wiring.coupling(wires, "xcomparator_set_n")
    assert set_n["dvdd"] == pytest.approx(5e-15)
    assert set_n["clk_sample"] == pytest.approx(1.5e-15)
    assert set_n["t"] == pytest.approx(1e-15)
    reset_n = wiring.coupling(wires, "xcomparator_reset_n")
    assert reset_n == {"clk_sample": pytest.approx(0.5e-15)}


def test_switched_wiring_counts_each_capacitor_once(tmp_path):
    wires = wiring.read_wiring(write(tmp_path, NETLIST))
    assert wiring.switched_total(wires) == pytest.approx(8e-15)
    assert wiring.switched_total(wires, names=("t",)) == pytest.approx(5e-15)


def test_scale_letters():
    assert wiring.value("2f") == pytest.approx(2e-15)
    assert wiring.value("2fF") == pytest.approx(2e-15)
    assert wiring.value("1.5p") == pytest.approx(1.5e-12)
    assert wiring.value("3e-15") == pytest.approx(3e-15)


def test_command_prints_femtofarads(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.wiring", str(write(tmp_path, NETLIST)),
                             "--coupling", "xcomparator_set_n"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = {line.rsplit(None, 2)[0]: float(line.rsplit(None, 2)[1]) for line in result.stdout.splitlines()[1:]
             if line.endswith(" fF") and not line.startswith(" ")}
    assert lines["xcomparator_set_n"] == pytest.approx(7.5)
    assert lines["switched every cycle"] == pytest.approx(8.0)
    assert "dvdd 5.00 fF" in " ".join(result.stdout.split())


# broken input
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        wiring.read_wiring(tmp_path / "absent.spice")


def test_netlist_without_wiring_fails(tmp_path):
    with pytest.raises(MeasureError):
        wiring.read_wiring(write(tmp_path, "* nothing\nR1 a b 1k\n"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        wiring.read_wiring(write(tmp_path, "Cw0 a vss lots\n"))


def test_command_fails_on_unknown_net(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.wiring", str(write(tmp_path, NETLIST)),
                             "--coupling", "absent"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no wiring on net type absent" in result.stderr
