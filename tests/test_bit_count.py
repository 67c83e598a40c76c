# Bit count of the dc bench

import random
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "dc.sp"
PERIOD = 100e-9
FIRST = 1e-6
CLOCKS = 512
ONES = 300
WRONG = [3, 77, 150, 151, 300, 411, 510]
GLITCHES = [20, 21, 99, 400]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def counting_block():
    """The lines of the dc bench's control block that sample and count."""
    text = DECK.read_text()
    start = text.index("setplot new")
    stop = text.index("print ones density decision_errors")
    return text[start:stop] + "print ones density decision_errors\n"


def levels():
    bits = [1] * ONES + [0] * (CLOCKS - ONES)
    random.Random(7).shuffle(bits)
    decisions = [bit ^ (k in WRONG) for k, bit in enumerate(bits)]
    return bits, decisions


def pwl(steps):
    """Full-swing PWL from (time, level) steps, 0.2 ns edges."""
    points, level = [(0.0, 0)], 0
    for time, value in sorted(steps):
        if value != level:
            points += [(time, level), (time + 0.2e-9, value)]
            level = value
    return " ".join(f"{time:.5e} {value * 1.8:g}" for time, value in points)


def deck(bit_node="BIT", glitch_at=0.5):
    bits, decisions = levels()
    # decision k is made at edge k and shows on BIT from 0.1 T later until
    # 0.1 T after edge k+1, where the count registers it
    bit_steps = [(FIRST + k * PERIOD + 10e-9, bit) for k, bit in enumerate(bits, start=-1)]
    for k in GLITCHES:
        middle = FIRST + k * PERIOD + glitch_at * PERIOD
        held = bits[k + 1] if glitch_at > 0.2 else bits[k]
        bit_steps += [(middle - 5e-9, 1 - held), (middle + 5e-9, held)]
    q_steps = [(FIRST + k * PERIOD + 1e-9, value) for k, value in enumerate(decisions, start=-1)]
    stop = FIRST + CLOCKS * PERIOD
    return f"""* bit count check
.subckt comparator_stub VSS
VQ Q VSS PWL({pwl(q_steps)})
RQ Q VSS 1meg
.ends comparator_stub
XMOD 0 comparator_stub
VBIT {bit_node} 0 PWL({pwl(bit_steps)})
RBIT {bit_node} 0 1meg
.csparam vdd=1.8
.csparam tclk={PERIOD}
.csparam tsample={FIRST - 0.5e-9}
.control
tran 1n {stop} 0 1n
{counting_block()}quit
.endc
.end
"""


def simulate(tmp_path, text):
    path = tmp_path / "count.sp"
    path.write_text(text)
    print(f"running ngspice on {path}")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}
    return done, found


@pytest.fixture(scope="module")
def counted(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("count"), deck())


def test_counts_ones(counted):
    done, found = counted
    print(f"ones {found.get('ones')}, expected {ONES}")
    assert found["ones"] == ONES
    assert found["density"] == pytest.approx(ONES / CLOCKS, abs=1e-9)


def test_counts_clocks_that_differ(counted):
    done, found = counted
    print(f"decision errors {found.get('decision_errors')}, expected {len(WRONG)}")
    assert found["decision_errors"] == len(WRONG)


def test_pulse_between_edges_is_not_counted(tmp_path):
    # The same pulses across the sampling instant must change the count.
    done, found = simulate(tmp_path, deck(glitch_at=0.0))
    print(f"ones {found.get('ones')} with pulses over the edges")
    assert found["ones"] != ONES


def test_missing_node_fails(tmp_path):
    done, found = simulate(tmp_path, deck(bit_node="OTHER"))
    print(f"values {found}")
    assert "no such vector" in done.stdout + done.stderr or "rror" in done.stdout + done.stderr
    assert "ones" not in found
