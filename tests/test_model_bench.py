# Model bench deck and log handling tests

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import model_bench  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


# printed figures

def test_figures_read_print_and_meas_lines(tmp_path):
    log = write(tmp_path / "run.log", "\n".join([
        "Circuit: * deck",
        "rc1_ns = 4.4700614221e+02",
        "crossover_ota1_bit1 =  1.672265e+07",
        "ac2.rc2_ns = 2.731488e+02",
        "branch_high         =  1.721321e+01 at=  4.208245e-07",
    ]))
    values = model_bench.figures(log, ["rc1_ns", "rc2_ns", "branch_high"], "deck")
    assert values == {"rc1_ns": 447.00614221, "rc2_ns": 273.1488, "branch_high": 17.21321}


def test_figures_take_the_last_value_printed(tmp_path):
    log = write(tmp_path / "run.log", "offset_mv = 1.5\noffset_mv = -2.25\n")
    assert model_bench.figures(log, ["offset_mv"], "deck") == {"offset_mv": -2.25}


def test_figures_name_the_missing_one(tmp_path):
    log = write(tmp_path / "run.log", "rc1_ns = 447\n")
    with pytest.raises(model_bench.BenchError, match="no rc2_ns printed"):
        model_bench.figures(log, ["rc1_ns", "rc2_ns"], "deck")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_figures_reject_values_that_are_not_finite(tmp_path, value):
    log = write(tmp_path / "run.log", f"noise1_white_nv = {value}\n")
    with pytest.raises(model_bench.BenchError, match="noise1_white_nv"):
        model_bench.figures(log, ["noise1_white_nv"], "deck")


def test_figures_reject_a_garbled_value(tmp_path):
    log = write(tmp_path / "run.log", "rc1_ns = 4.47e+02,0.0e+00\n")
    with pytest.raises(model_bench.BenchError, match="no rc1_ns printed"):
        model_bench.figures(log, ["rc1_ns"], "deck")


@pytest.mark.parametrize("line", ["Error: no such vector as x", "doAnalyses: Too many iterations",
                                  "noise simulation(s) aborted", "ERROR: fatal error in ngspice"])
def test_figures_fail_on_an_ngspice_error(tmp_path, line):
    log = write(tmp_path / "run.log", f"rc1_ns = 447\n{line}\n")
    with pytest.raises(model_bench.BenchError, match="ngspice reported"):
        model_bench.figures(log, ["rc1_ns"], "deck")


def test_figures_keep_names_that_begin_with_error(tmp_path):
    log = write(tmp_path / "run.log", "error_signed_mv = -3.125\nerror_mv = 3.125\n")
    assert model_bench.figures(log, ["error_signed_mv"], "dc") == {"error_signed_mv": -3.125}


def test_figures_fail_on_a_missing_log(tmp_path):
    with pytest.raises(OSError):
        model_bench.figures(tmp_path / "run.log", ["rc1_ns"], "deck")


# run decks

@pytest.fixture
def decks(tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    (tmp_path / "spice").mkdir()
    folder.mkdir()
    write(tmp_path / "spice" / "block.spice",
          ".subckt block A B\nR1 A B 1k\n.ends block\n.subckt wires A B\nC1 A B 1f\n.ends wires\n")
    write(folder / "probe.sp", "* Probe deck\n.include ../spice/block.spice\n"
                               ".param vin=0.1\n.param mode=1\nX1 IN 0 block\n.end\n")
    netlist = write(tmp_path / "cells.spice", ".subckt BLOCK A B\nR9 A B 2k\n.ends\n")
    header = write(tmp_path / "header.spice", ".param vdd=1.8\n")
    monkeypatch.setattr(model_bench, "BENCHES", folder)
    return header, netlist, tmp_path / "run"


def test_prepare_drops_the_cells_and_keeps_the_rest(decks):
    header, netlist, folder = decks
    text = model_bench.prepare("probe", header, netlist, folder).read_text().splitlines()
    assert text[:3] == ["* Probe deck", f".include {header}", f".include {netlist}"]
    assert "R1 A B 1k" not in text
    assert ".subckt wires A B" in text and "C1 A B 1f" in text
    assert "X1 IN 0 block" in text


def test_prepare_sets_the_deck_parameters(decks):
    header, netlist, folder = decks
    text = model_bench.prepare("probe", header, netlist, folder,
                               {"vin": "0.2", "mode": "0"}).read_text()
    assert ".param vin=0.2" in text and ".param mode=0" in text
    assert "vin=0.1" not in text and "mode=1" not in text


def test_prepare_names_a_parameter_the_deck_lacks(decks):
    header, netlist, folder = decks
    with pytest.raises(model_bench.BenchError, match="no parameter vref"):
        model_bench.prepare("probe", header, netlist, folder, {"vref": "0.8"})


def test_prepare_fails_on_a_missing_deck_or_include(decks):
    header, netlist, folder = decks
    with pytest.raises(model_bench.BenchError, match="missing deck"):
        model_bench.prepare("absent", header, netlist, folder)
    (model_bench.BENCHES / "broken.sp").write_text("* Broken\n.include nowhere.spice\n")
    with pytest.raises(model_bench.BenchError, match="missing include"):
        model_bench.prepare("broken", header, netlist, folder)


def test_every_block_deck_exists():
    for deck in [*model_bench.BLOCK_DECKS, model_bench.DAC_DECK[0], model_bench.DC_DECK]:
        assert (model_bench.ROOT / "benches" / f"{deck}.sp").is_file(), deck


# parameter file

def test_parameter_file_has_its_origin_line_and_reads_back(tmp_path):
    parameters = {name: float(index) + 0.125 for index, name in enumerate(model.PARAMETERS)}
    parameters["retiming_delay_ns"] = 9.5
    path = model_bench.write_parameters(parameters, tmp_path, "ss_hot")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by benches/model_bench.py at corner ss_hot"
    assert len(lines) == 1 + len(parameters)
    assert model.check_parameters(model.read_parameters(path)) == parameters


# block decks on a stand-in ngspice

FAKE_NGSPICE = """#!{python}
import pathlib, sys, time
deck = pathlib.Path(sys.argv[-1])
code = 0
for line in deck.read_text().splitlines():
    if line.startswith("*print "):
        print(line[7:], flush=True)
    elif line.startswith("*sleep "):
        time.sleep(float(line[7:]))
    elif line.startswith("*exit "):
        code = int(line[6:])
sys.exit(code)
"""


@pytest.fixture
def block_decks(tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    folder.mkdir()
    write(folder / "alpha.sp", "* Alpha deck\n*print rc1_ns = 447\n.end\n")
    write(folder / "beta.sp", "* Beta deck\n*sleep 0.3\n*print rc2_ns = 273\n.end\n")
    write(folder / "slow.sp", "* Slow deck\n*sleep 1\n*print bit_change_signed_mv = -0.0004\n"
                              "*print bit_change_mv = 0.0004\n.end\n")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = write(bin_folder / "ngspice", FAKE_NGSPICE.format(python=sys.executable))
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{model_bench.os.environ['PATH']}")
    monkeypatch.setattr(model_bench, "BENCHES", folder)
    monkeypatch.setattr(model_bench, "BLOCK_DECKS", {"alpha": ["rc1_ns"], "beta": ["rc2_ns"]})
    monkeypatch.setattr(model_bench, "DAC_DECK", ("slow", {"bit_change_signed_mv": "bit_change_mv"}))
    header = write(tmp_path / "header.spice", ".param vdd=1.8\n")
    netlist = write(tmp_path / "cells.spice", "* no cells\n")
    return header, netlist, tmp_path / "run"


def progress(output):
    """The bench's own progress lines, in the order it printed them."""
    prefix = "model bench: "
    return [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]


@pytest.mark.parametrize("dac_beside", [True, False])
def test_block_decks_collect_every_parameter(block_decks, dac_beside, capsys):
    header, netlist, folder = block_decks
    children = []
    parameters = model_bench.run_block_decks(header, netlist, folder, ["alpha", "beta", "slow"],
                                             children, dac_beside=dac_beside)
    assert parameters == {"rc1_ns": 447.0, "rc2_ns": 273.0, "bit_change_mv": -0.0004}
    assert len(children) == 3
    assert all(child.poll() is not None for child in children)

    # the slow deck starts first beside the others, or last after them
    steps = [step.split(" in ")[0] for step in progress(capsys.readouterr().out)]
    if dac_beside:
        assert steps == ["dac deck started", "alpha deck started", "alpha done",
                         "beta deck started", "beta done", "waiting for the dac deck", "slow done"]
    else:
        assert steps == ["alpha deck started", "alpha done", "beta deck started", "beta done",
                         "slow deck started", "slow done"]


def test_block_deck_that_fails_stops_the_bench(block_decks):
    header, netlist, folder = block_decks
    write(model_bench.BENCHES / "beta.sp", "* Beta deck\n*print rc2_ns = 273\n*exit 1\n.end\n")
    children = []
    with pytest.raises(model_bench.BenchError, match="beta: ngspice exited with 1"):
        model_bench.run_block_decks(header, netlist, folder, ["alpha", "beta", "slow"], children,
                                    dac_beside=True)
    for child in children:
        model_bench.stop(child)
    assert all(child.poll() is not None for child in children)


def test_block_deck_without_its_figure_stops_the_bench(block_decks):
    header, netlist, folder = block_decks
    write(model_bench.BENCHES / "slow.sp", "* Slow deck\n*print bit_change_mv = 0.0004\n.end\n")
    with pytest.raises(model_bench.BenchError, match="no bit_change_signed_mv printed"):
        model_bench.run_block_decks(header, netlist, folder, ["alpha", "slow"], [],
                                    dac_beside=True)


# command line

def test_bench_needs_its_name_and_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        model_bench.main([])
    with pytest.raises(SystemExit):
        model_bench.main(["sndr"])
    assert model_bench.main(["model"]) == 2
    assert model_bench.main(["agreement"]) == 2
