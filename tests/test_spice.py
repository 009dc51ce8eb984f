import os
import re
from pathlib import Path

import numpy as np
import pytest

from mdll import spice
from mdll.spice import SimulationError

CASES = Path(__file__).parent / "cases"

# run against ngspice

def test_full_run_passes(tmp_path):
    log = spice.run(CASES / "spice_rc_full.cir", tmp_path, tstop=1e-9)
    assert spice.end_time(log, "log") == pytest.approx(1e-9)


def test_run_that_stops_short_fails(tmp_path):
    with pytest.raises(SimulationError, match="stopped at"):
        spice.run(CASES / "spice_rc_stop.cir", tmp_path, tstop=1e-9)


def test_run_without_end_time_fails(tmp_path):
    with pytest.raises(SimulationError, match="no end time"):
        spice.run(CASES / "spice_rc_no_end.cir", tmp_path, tstop=1e-9)


def test_error_line_fails_although_ngspice_exits_0(tmp_path):
    with pytest.raises(SimulationError, match="no such vector"):
        spice.run(CASES / "spice_bad_node.cir", tmp_path, tstop=1e-9)


# run against a stand-in ngspice

def fake_ngspice(folder, monkeypatch, body):
    tools = folder / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_crashed_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'tran_end 1e-09'\nexit 139\n")
    with pytest.raises(SimulationError, match="exited 139"):
        spice.run(CASES / "spice_rc_full.cir", tmp_path, tstop=1e-9)


def test_timestep_too_small_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small'\necho 'tran_end 1e-09'\n")
    with pytest.raises(SimulationError, match="Timestep too small"):
        spice.run(CASES / "spice_rc_full.cir", tmp_path, tstop=1e-9)


def test_last_end_time_counts(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'tran_end 1e-09'\necho 'tran_end 4e-10'\n")
    with pytest.raises(SimulationError, match="stopped at 4e-10"):
        spice.run(CASES / "spice_rc_full.cir", tmp_path, tstop=1e-9)


OP_FAILS_WITHOUT_OPTRAN = """if grep -q '^optran 0 0 0 1e-11 2e-08 0$' "$2"; then echo 'tran_end 1e-09'; exit 0; fi
echo 'Error: The operating point could not be simulated successfully.'
exit 1
"""


OP_FAILS_EXIT_0_WITHOUT_OPTRAN = OP_FAILS_WITHOUT_OPTRAN.replace("exit 1\n", "exit 0\n")


# ngspice can exit 0 after its own transient operating point fails too
@pytest.mark.parametrize("script", [OP_FAILS_WITHOUT_OPTRAN, OP_FAILS_EXIT_0_WITHOUT_OPTRAN])
def test_failed_operating_point_of_a_transient_reruns_from_a_transient(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    deck = tmp_path / "rc.cir"
    deck.write_text((CASES / "spice_rc_full.cir").read_text())
    log = spice.run(deck, tmp_path, tstop=1e-9)
    assert log.startswith("operating point from a 20 ns transient")
    assert (tmp_path / "rc.newton.log").is_file()


def test_failed_operating_point_of_a_dc_deck_fails_without_a_rerun(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, OP_FAILS_EXIT_0_WITHOUT_OPTRAN)
    deck = tmp_path / "rc.cir"
    deck.write_text((CASES / "spice_rc_full.cir").read_text())
    with pytest.raises(SimulationError, match="operating point could not be simulated"):
        spice.run(deck, tmp_path)
    assert not (tmp_path / "rc.newton.log").exists()


def op_fails_unless(options):
    """A fake ngspice whose operating point solves only with these options in the deck."""
    return (f"if grep -q '{options}' \"$2\"; then echo 'tran_end 1e-09'; exit 0; fi\n"
            "echo 'Error: The operating point could not be simulated successfully.'\nexit 1\n")


@pytest.mark.parametrize("level", [1, 2])
def test_operating_point_that_fails_from_a_transient_reruns_with_looser_tolerances(tmp_path, monkeypatch, level):
    options = spice.RELAXED[level - 1]
    fake_ngspice(tmp_path, monkeypatch, op_fails_unless(options))
    deck = tmp_path / "rc.cir"
    deck.write_text((CASES / "spice_rc_full.cir").read_text())
    log = spice.run(deck, tmp_path, tstop=1e-9)
    assert log.startswith(f"operating point with {options}")
    assert (tmp_path / "rc.newton.log").is_file() and (tmp_path / "rc.transient_op.log").is_file()
    assert (tmp_path / "rc.relaxed1.log").is_file() == (level == 2)
    relaxed = (tmp_path / f"rc_relaxed{level}.sp").read_text().splitlines()
    assert relaxed[0] == deck.read_text().splitlines()[0] and relaxed[1] == f".option {options}"


def test_operating_point_that_fails_with_looser_tolerances_reruns_from_a_transient_in_fine_steps(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, op_fails_unless("optran 0 0 0 1e-12 5e-09 0"))
    deck = tmp_path / "rc.cir"
    deck.write_text((CASES / "spice_rc_full.cir").read_text())
    log = spice.run(deck, tmp_path, tstop=1e-9)
    assert log.startswith("operating point from a 5 ns transient in 1 ps steps")
    for tried in ("newton", "transient_op", "relaxed1", "relaxed2"):
        assert (tmp_path / f"rc.{tried}.log").is_file()
    assert not (tmp_path / "rc_transient_op_fine.sp").read_text().count(".option abstol")


def test_operating_point_that_fails_twice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: The operating point could not be simulated successfully.'\nexit 1\n")
    deck = tmp_path / "rc.cir"
    deck.write_text((CASES / "spice_rc_full.cir").read_text())
    with pytest.raises(SimulationError, match="exited 1"):
        spice.run(deck, tmp_path, tstop=1e-9)


def test_operating_point_rerun_needs_a_control_section(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: The operating point could not be simulated successfully.'\nexit 1\n")
    deck = tmp_path / "bare.cir"
    deck.write_text("rc without control\nR1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError, match="no .control section"):
        spice.run(deck, tmp_path, tstop=1e-9)


def test_garbled_end_time_fails():
    with pytest.raises(ValueError):
        spice.end_time("tran_end 1E-0x9\n", "log")


# reference step

def rising_edges(pwl):
    values = [float(v.rstrip("p")) for v in pwl.split()]
    t = np.array(values[0::2]) * 1e-12
    v = np.array(values[1::2])
    starts = np.flatnonzero((v[:-1] == 0) & (v[1:] > 0))
    return t[starts]


def test_reference_without_step():
    edges = rising_edges(spice.reference_pwl(0.7, 1e-9, 20e-9))
    assert np.allclose(edges, 1e-9 + 4e-9 * np.arange(5))


@pytest.mark.parametrize("step", [40e-12, -40e-12])
def test_reference_step_lands_where_asked(step):
    edges = rising_edges(spice.reference_pwl(0.7, 1e-9, 40e-9, step=step, t_step=10e-9))
    nominal = 1e-9 + 4e-9 * np.arange(10)
    assert np.allclose(edges, nominal + np.where(nominal > 10e-9, step, 0.0))


def test_reference_levels_and_edges():
    pwl = spice.reference_pwl(0.665, 1e-9, 5e-9, edge=50e-12)
    values = [float(v.rstrip("p")) for v in pwl.split()]
    assert set(values[1::2]) == {0.0, 0.665}
    assert values[2:6] == [1000.0, 0.0, 1050.0, 0.665]
    assert all(re.fullmatch(r"-?\d+p", field) for field in pwl.split()[0::2])


def test_reference_corners_on_the_grid():
    pwl = spice.reference_pwl(0.7, 1.003e-9, 9e-9, period=4.0037e-9)
    times = [float(v.rstrip("p")) for v in pwl.split()[0::2]]
    assert all(t % 10 == 0 for t in times)


def test_spiceinit_loads_the_model_on_one_thread(tmp_path, monkeypatch):
    osdi = tmp_path / "asap7/models/osdi/bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    spice.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines == [f"osdi {osdi}", "set num_threads=1"]


def test_spiceinit_without_the_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.write_spiceinit(tmp_path)
