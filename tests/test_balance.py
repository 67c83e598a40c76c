# Capacitance balance tests

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import balance  # noqa: E402

SCRIPT = ROOT / "benches" / "balance.py"

NETLIST = """* core, extracted by Magic
.subckt other A B
C0 A B 1p
.ends
.subckt core VSS SUMP SUMN OUTP OUTN
X0 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 l=33.8 w=33.8
X1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 l=33.8 w=33.8
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=33.8 w=33.8
Cw0 SUMN OUTP 1.098004e-13
Cw1 SUMP OUTN 1.048004e-13
Cw2 SUMP VSS 40f
Cw3 SUMN VSS 4.2e-14
Cw4 OUTP VSS 2e-14
Cw5 OUTN VSS 1.5e-14
+
Cw6 SUMP SUMN 0.5f
.ends
"""


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def run(tmp_path, text, *pairs):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "--cell", "core", "--netlist", str(path), *pairs],
                          capture_output=True, text=True)


def test_known_pair(tmp_path):
    print("SUMN 10 + 42 + 0.5 fF against SUMP 5 + 40 + 0.5 fF, plate overlap out")
    done = run(tmp_path, NETLIST, "sum=SUMP:SUMN", "out=OUTP:OUTN")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["sum_imbalance_pct"] == pytest.approx(100 * 7 / 49.0, abs=1e-3)
    assert values["out_imbalance_pct"] == pytest.approx(100 * 10 / 25.0, abs=1e-3)


def test_plate_overlap_taken_out():
    totals, _ = balance.wiring(NETLIST, "core")
    assert totals["sumn"] == pytest.approx(52.5, abs=1e-6)
    assert totals["sump"] == pytest.approx(45.5, abs=1e-6)
    assert totals["outp"] == pytest.approx(30.0, abs=1e-6)
    assert "vss" in totals


@pytest.mark.parametrize("order", [("SUMP", "SUMN"), ("SUMN", "SUMP")])
def test_either_side_larger(order):
    totals, unknown = balance.wiring(NETLIST, "core")
    (cp, cn, percent), = balance.imbalance(totals, unknown, [("sum", *order)]).values()
    assert percent == pytest.approx(100 * 7 / 49.0, abs=1e-6)
    assert abs(cp - cn) == pytest.approx(7.0, abs=1e-6)


def test_pairs_from_arguments(tmp_path):
    text = NETLIST.replace("SUMP", "SUM2P").replace("SUMN", "SUM2N")
    done = run(tmp_path, text, "sum2=SUM2P:SUM2N")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"sum2_imbalance_pct": pytest.approx(100 * 7 / 49.0, abs=1e-3)}


def test_unknown_mim_size_fails():
    text = NETLIST.replace("X1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 l=33.8 w=33.8",
                           "X1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 l=20 w=20")
    totals, unknown = balance.wiring(text, "core")
    with pytest.raises(balance.BalanceError, match="overlap is not known"):
        balance.imbalance(totals, unknown, [("sum", "SUMP", "SUMN")])


def test_missing_net_fails(tmp_path):
    done = run(tmp_path, NETLIST, "dac=DAC1P:DAC1N")
    assert done.returncode != 0
    assert "no capacitance on DAC1P" in done.stderr
    assert "_pct" not in done.stdout


def test_missing_cell_fails(tmp_path):
    done = run(tmp_path, NETLIST.replace("core", "other2"), "sum=SUMP:SUMN")
    assert done.returncode != 0
    assert "no .subckt core" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", "core", "--netlist",
                           str(tmp_path / "none.spice"), "sum=SUMP:SUMN"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "_pct" not in done.stdout


def test_no_capacitance_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw"))
    with pytest.raises(balance.BalanceError, match="no capacitors"):
        balance.wiring(text, "core")


@pytest.mark.parametrize("value", ["4.2.1e-14", "abc", "-4e-14"])
def test_garbled_value_fails(tmp_path, value):
    done = run(tmp_path, NETLIST.replace("4.2e-14", value), "sum=SUMP:SUMN")
    assert done.returncode != 0
    assert "Cw3" in done.stderr or "line" in done.stderr


@pytest.mark.parametrize("pair", ["sum=SUMP", "sum=SUMP:", "=SUMP:SUMN", "sum:SUMP:SUMN"])
def test_garbled_pair_fails(tmp_path, pair):
    done = run(tmp_path, NETLIST, pair)
    assert done.returncode != 0
    assert "is not NAME=PNET:NNET" in done.stderr
