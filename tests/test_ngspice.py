# ============================================================================
# test_ngspice.py    shared-library session on small RC decks
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from tomet.ngspice import LIBRARY_PATH, Session, SimulationError

pytestmark = pytest.mark.skipif(not os.path.exists(LIBRARY_PATH),
                                reason="no ngspice shared library")

ROOT = Path(__file__).resolve().parents[1]
PSP  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"

RC = """rc step, 1 k and 1 n
V1 in 0 PULSE(0 1 1u 1p 1p 1 2)
R1 in out 1k
C1 out 0 1n
.end
"""

RC_PARAMETER = """rc step with a parameter load
.param rload=1k
V1 in 0 PULSE(0 1 1u 1p 1p 1 2)
R1 in out {rload}
C1 out 0 1n
.end
"""

UNKNOWN_ELEMENT = """unknown element
V1 in 0 1
Y9 in out 1k
R1 in out 1k
.end
"""

MISSING_VALUE = """missing value
V1 in 0 PULSE(0 1 1u 1p 1p 1 2)
R1 in out
C1 out 0 1n
.end
"""

FLOATING_NODE = """floating node
I1 0 n 1m
C1 n 0 1p
.end
"""

UNDEFINED_PARAMETER = """undefined parameter
V1 in 0 1
R1 in out {rload}
C1 out 0 1n
.end
"""


def write_deck(folder, name, text):
    path = folder / f"{name}.cir"
    path.write_text(text)
    return path


def run_alone(script, folder, **environment):
    """Runs a script in a fresh process, since the library starts once per process."""
    result = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True,
                            text=True, timeout=60,
                            env={**os.environ, "PYTHONPATH": str(ROOT), **environment})
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.fixture
def rc(tmp_path):
    with Session(write_deck(tmp_path, "rc", RC)) as session:
        yield session


# ============================================================================
# Transients
# ============================================================================

def test_time_constant(rc):
    rc.command("tran 5n 6u")
    time, out = rc.vector("time"), rc.vector("out")
    rising = time > 1e-6
    crossing = numpy.interp(1 - math.exp(-1), out[rising], time[rising])
    assert crossing - 1e-6 == pytest.approx(1e-6, rel=0.01)
    assert rc.value_at("out", 3e-6) == pytest.approx(1 - math.exp(-2), rel=0.01)


def test_circuit_stays_loaded_across_changes(rc):
    rc.command("tran 5n 3u")
    first = rc.value_at("out", 2e-6)
    rc.command("alter r1 2k")
    rc.command("tran 5n 3u")
    assert rc.value_at("out", 2e-6) == pytest.approx(1 - math.exp(-0.5), rel=0.01)
    assert first == pytest.approx(1 - math.exp(-1), rel=0.01)


def test_a_halted_transient_resumes_where_it_stopped(rc):
    reached = rc.run_until(2e-6, "tran 5n 6u")
    assert 2e-6 < reached < 2.1e-6
    assert rc.vector("time")[-1] == reached
    rc.run_until(4e-6)
    assert rc.value_at("out", 3e-6) == pytest.approx(1 - math.exp(-2), rel=0.01)


def test_a_resume_with_nothing_halted_raises(rc):
    with pytest.raises(SimulationError):
        rc.run_until(1e-6)


def test_a_halt_beyond_the_end_raises(rc):
    with pytest.raises(SimulationError):
        rc.run_until(9e-6, "tran 5n 6u")


def test_a_source_altered_while_halted_acts_on_resume(rc):
    rc.run_until(0.5e-6, "tran 5n 6u")
    rc.command("alter @v1[pulse] = [ 0 2 1u 1p 1p 1 2 ]")
    rc.run_until(4e-6)
    assert rc.value_at("out", 3e-6) == pytest.approx(2 * (1 - math.exp(-2)), rel=0.01)


def test_a_fork_sees_the_halted_state_and_leaves_it_as_it_was(rc):
    rc.run_until(2e-6, "tran 5n 6u")

    def further(session):
        session.command("alter @v1[pulse] = [ 0 2 1u 1p 1p 1 2 ]")
        session.breakpoint(2.5e-6)
        session.run_until(4e-6)
        return session.value_at("out", 3e-6)

    moved, cpu = rc.fork(further)
    assert moved > 1 - math.exp(-2) + 0.3
    assert cpu >= 0.0
    rc.run_until(4e-6)
    assert rc.value_at("out", 3e-6) == pytest.approx(1 - math.exp(-2), rel=0.01)


def test_an_error_in_a_fork_is_raised_here(rc):
    rc.run_until(2e-6, "tran 5n 6u")
    with pytest.raises(SimulationError):
        rc.fork(lambda session: session.command("no_such_command"))


def test_alterparam_reaches_the_next_transient(tmp_path):
    with Session(write_deck(tmp_path, "parameter", RC_PARAMETER)) as session:
        session.alterparam(rload="4k")
        session.command("tran 5n 3u")
        assert session.value_at("out", 2e-6) == pytest.approx(1 - math.exp(-0.25), rel=0.01)


@pytest.mark.parametrize("time", [-1e-9, 6.001e-6, float("nan")])
def test_value_outside_transient_raises(rc, time):
    rc.command("tran 5n 6u")
    with pytest.raises(SimulationError, match="outside"):
        rc.value_at("out", time)


def test_missing_vector_raises(rc):
    rc.command("tran 5n 2u")
    with pytest.raises(SimulationError, match="nosuch"):
        rc.vector("nosuch")
    with pytest.raises(SimulationError, match="not available"):
        rc.command("print nosuch")


def test_nothing_to_read_before_or_after_a_failed_analysis(rc):
    with pytest.raises(SimulationError, match="no analysis"):
        rc.vector("out")
    rc.command("tran 5n 2u")
    with pytest.raises(SimulationError, match="TSTART"):
        rc.command("tran 5n 2u 3u")
    with pytest.raises(SimulationError, match="no analysis"):
        rc.vector("out")


def test_failed_measure_raises(rc):
    rc.command("tran 5n 2u")
    with pytest.raises(SimulationError, match="failed"):
        rc.command("meas tran late when v(out)=5")


def test_unknown_command_raises(rc):
    with pytest.raises(SimulationError, match="no such command"):
        rc.command("frobnicate")


def test_quit_is_refused(rc):
    with pytest.raises(SimulationError, match="refused"):
        rc.command("quit")


# ============================================================================
# Garbled decks
# ============================================================================

@pytest.mark.parametrize("name, text, message", [
    ("unknown", UNKNOWN_ELEMENT, "Error on line 3"),
    ("missing", MISSING_VALUE, "not a valid resistor"),
])
def test_garbled_deck_raises(tmp_path, name, text, message):
    with pytest.raises(SimulationError, match=message):
        Session(write_deck(tmp_path, name, text))


def test_failed_operating_point_raises(tmp_path):
    with Session(write_deck(tmp_path, "floating", FLOATING_NODE)) as session:
        with pytest.raises(SimulationError, match="singular matrix"):
            session.command("tran 1n 10n")


# ============================================================================
# One library per process
# ============================================================================

def test_second_session_refused_while_open(rc, tmp_path):
    with pytest.raises(SimulationError, match="already open"):
        Session(write_deck(tmp_path, "again", RC))


def test_library_reused_after_close(tmp_path):
    deck = write_deck(tmp_path, "rc", RC)
    for _ in range(2):
        with Session(deck) as session:
            session.command("tran 5n 3u")
            assert session.value_at("out", 2e-6) == pytest.approx(1 - math.exp(-1), rel=0.01)
    with pytest.raises(SimulationError, match="closed"):
        session.command("tran 5n 3u")


def test_exit_callback_ends_the_library(tmp_path):
    write_deck(tmp_path, "undefined", UNDEFINED_PARAMETER)
    write_deck(tmp_path, "rc", RC)
    output = run_alone(
        "from tomet.ngspice import Session, SimulationError\n"
        "for deck in ('undefined.cir', 'rc.cir'):\n"
        "    try:\n"
        "        Session(deck)\n"
        "    except SimulationError as error:\n"
        "        print(error)\n",
        tmp_path)
    first, second = output.splitlines()
    assert "exited with status 1" in first
    assert "cannot be reused" in second


# ============================================================================
# Start-up file
# ============================================================================

def test_spiceinit_read_from_userinit_dir(tmp_path):
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("set tomet_marker=31\n")
    write_deck(tmp_path, "rc", RC)
    output = run_alone(
        "from tomet.ngspice import Session\n"
        "print(Session('rc.cir').command('echo $tomet_marker'))\n",
        tmp_path, SPICE_USERINIT_DIR=str(tmp_path / "init"))
    assert "31" in output


def test_failing_spiceinit_raises(tmp_path):
    (tmp_path / ".spiceinit").write_text("osdi /nonexistent/model.osdi\n")
    deck = write_deck(tmp_path, "rc", RC)
    output = run_alone(
        "from tomet.ngspice import Session, SimulationError\n"
        "try:\n"
        f"    Session('{deck}')\n"
        "except SimulationError as error:\n"
        "    print(error)\n",
        "/", SPICE_USERINIT_DIR=str(tmp_path))
    assert "start-up failed" in output and "model.osdi" in output


@pytest.mark.skipif(not PSP.exists(), reason="no IHP SG13G2 OSDI models")
def test_osdi_models_load_from_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text(f"osdi {PSP}\n")
    deck = write_deck(tmp_path, "rc", RC)
    output = run_alone(
        "from tomet.ngspice import Session\n"
        f"print(Session('{deck}').command('devhelp'))\n",
        "/", SPICE_USERINIT_DIR=str(tmp_path))
    assert "PSP103VA" in output


def test_recovered_gmin_stepping_is_no_error():
    from tomet.ngspice import _errors
    lines = ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
             "Warning: True gmin stepping failed", "Note: Starting source stepping",
             "Note: Source stepping completed"]
    assert _errors(lines) == []


def test_unrecovered_gmin_stepping_is_an_error():
    from tomet.ngspice import _errors
    lines = ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
             "Warning: True gmin stepping failed", "Note: Starting source stepping",
             "Warning: source stepping failed", "Note: Transient op started"]
    failures = _errors(lines)
    assert failures and "stepping failed" in failures[0]
