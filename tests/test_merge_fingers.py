# Finger merge tests

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core VDD VSS A B Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.3
X3 Y B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5k pd=1m as=0.29 ps=2.58 w=2 l=0.15
X4 Y B sky130_fd_pr__res_high_po_5p73 l=20
X5 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A VSS 1.2e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge_with_drain_and_source_swapped():
    text, fingers, count = merge_fingers.merge(NETLIST)
    print("\n" + text)
    assert (fingers, count) == (4, 3)
    merged = [d for d in devices(text) if parameters(d)["l"] == "0.15" and d[5].endswith("nfet_01v8")]
    assert len(merged) == 1
    values = parameters(merged[0])
    assert values["nf"] == "2" and float(values["w"]) == pytest.approx(2.0)
    # each finger's drain and source areas land on the same terminal whatever its orientation
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(0.87)
    assert {merged[0][1], merged[0][3]} == {"Y", "VSS"}


def test_other_length_stays_apart_and_suffixes_read():
    text, _, _ = merge_fingers.merge(NETLIST)
    long = [d for d in devices(text) if parameters(d)["l"] == "0.3"]
    assert len(long) == 1 and parameters(long[0])["nf"] == "1"
    pmos = [d for d in devices(text) if d[5].endswith("pfet_01v8")][0]
    assert float(parameters(pmos)["ad"]) + float(parameters(pmos)["as"]) == pytest.approx(1500.29)
    assert float(parameters(pmos)["pd"]) + float(parameters(pmos)["ps"]) == pytest.approx(2.581)


def test_passives_and_wiring_pass_unchanged():
    text, _, _ = merge_fingers.merge(NETLIST)
    for line in ("X4 Y B sky130_fd_pr__res_high_po_5p73 l=20",
                 "X5 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "C0 A VSS 1.2e-15"):
        assert line in text.splitlines()
    assert text.splitlines()[1] == ".subckt core VDD VSS A B Y"
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace("w=2 l=0.15", "w=two l=0.15"), "not a number"),
    (NETLIST.replace("w=2 l=0.15", "l=0.15"), "has no w"),
    (NETLIST.replace("C0 A VSS 1.2e-15", "L0 A VSS 1n"), "not a device"),
    (NETLIST.replace(".ends\n", ""), "subckt"),
    (NETLIST.replace("w=2 l=0.15", "w=2 l=0.15 m=2"), "has m, which the merge"),
    (NETLIST.replace("ps=1.29 w=1 l=0.3", "ps=1.29 w=1 l=0.3 mult=3"), "has mult, which"),
    (NETLIST.replace("ps=1.29 w=1 l=0.15", "ps=1.29 w=1 l=0.15 sa=0.5", 1), "has sa, which"),
    (NETLIST.replace("X1 VSS", "+ X1 VSS"), "continuation"),
])
def test_garbled_netlist_fails(broken, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(broken)


def test_missing_file_fails_the_script(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                          str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True, timeout=60)
    print(run.stderr)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
