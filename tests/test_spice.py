from pathlib import Path

import numpy as np
import pytest

from reuref.spice import Session, SpiceError, errors, number

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def divider():
    session = Session()
    session.load(CASES / "trim_divider.sp")
    yield session
    session.close()


def test_divider_operating_point(divider):
    divider.op()
    assert divider.value("mid") == pytest.approx(0.6, rel=1e-9)
    # current into the source's positive node: the divider draws it out
    assert divider.value("v1#branch") == pytest.approx(-1.2e-3, rel=1e-9)
    assert divider.temperatures == [27.0]


def test_alter_source(divider):
    divider.alter("v1", dc=6)
    divider.op()
    assert divider.value("mid") == pytest.approx(1.2, rel=1e-9)


def test_temperature_option_and_sweep(divider):
    divider.command("option temp=77")
    divider.op()
    assert divider.temperatures == [77.0]
    assert divider.value("mid") == pytest.approx(3 * 600 / 2600, rel=1e-9)

    divider.analysis("dc temp 27 77 25")
    assert list(divider.vector("temp-sweep")) == [27.0, 52.0, 77.0]
    assert divider.vector("mid")[[0, -1]] == pytest.approx([0.6, 3 * 600 / 2600], rel=1e-9)

    # the sweep leaves the temperature where the option put it
    divider.op()
    assert divider.temperatures == [77.0]


def test_rc_step():
    with Session() as session:
        session.load(CASES / "trim_rc.sp")
        session.analysis("tran 10n 5u 0 10n")
        time, out = session.vector("time"), session.vector("out")
        assert time[-1] == pytest.approx(5e-6)
        assert np.interp(1e-6, time, out) == pytest.approx(1 - np.exp(-1), abs=2e-3)
        assert np.interp(3e-6, time, out) == pytest.approx(1 - np.exp(-3), abs=2e-3)


def test_missing_vector_raises(divider):
    divider.op()
    with pytest.raises(SpiceError, match="no vector"):
        divider.vector("nothere")
    with pytest.raises(SpiceError, match="no vector"):
        divider.vector("temp-sweep")


def test_infinite_vector_raises(divider):
    divider.op()
    divider.command("let bad = log(0)")
    with pytest.raises(SpiceError, match="NaN or infinity"):
        divider.vector("bad")


def test_value_wants_one_point(divider):
    divider.analysis("dc v1 0 3 1")
    with pytest.raises(SpiceError, match="4 points"):
        divider.value("mid")


def test_garbled_deck_raises():
    with Session() as session, pytest.raises(SpiceError):
        session.load(CASES / "trim_garbled.sp")


def test_empty_deck_raises():
    with Session() as session, pytest.raises(SpiceError, match="empty"):
        session.load("")


def test_missing_include_raises_and_the_next_session_works():
    with Session() as session, pytest.raises(SpiceError, match="include"):
        session.load(CASES / "trim_missing_include.sp")
    with Session() as session:
        session.load(CASES / "trim_divider.sp")
        session.op()
        assert session.value("mid") == pytest.approx(0.6, rel=1e-9)


def test_failed_operating_point_raises():
    with Session() as session:
        session.load(CASES / "trim_shorted.sp")
        with pytest.raises(SpiceError, match="aborted|Error"):
            session.op()


@pytest.mark.parametrize("device, setting", [("v1", {"foo": 1}), ("vnothere", {"dc": 1})])
def test_bad_alter_raises(divider, device, setting):
    with pytest.raises(SpiceError, match="no such"):
        divider.alter(device, **setting)


def test_unknown_command_raises(divider):
    with pytest.raises(SpiceError, match="no such command"):
        divider.command("opp")


def test_log_holds_the_output(tmp_path):
    log = tmp_path / "run.log"
    with Session(log) as session:
        session.load(CASES / "trim_divider.sp")
        session.op()
    assert "Doing analysis at TEMP = 27" in log.read_text()


def test_error_lines():
    lines = ["Circuit: t", "Error on line 3 or its substitute:", "zzz a b c", "Warning: singular matrix:  check node c"]
    assert errors(lines) == ["Error on line 3 or its substitute: zzz a b c"]
    assert errors(["op simulation(s) aborted"]) == ["op simulation(s) aborted"]
    assert errors(["Note: Starting dynamic gmin stepping"]) == []


def test_number():
    assert number(0.85) == "0.85"
    assert number(1) == "1"
    with pytest.raises(SpiceError):
        number(float("nan"))
    with pytest.raises(ValueError):
        number("garbled")


# dc sweeps from the last point

def gmin_runs(session, command):
    start = len(session.output)
    session.analysis(command)
    return sum("Starting dynamic gmin stepping" in line for line in session.output[start:])


def test_sweeps_from_last_point():
    with Session() as session:
        session.load(CASES / "sweep_diode.sp")
        assert gmin_runs(session, "dc v1 1 2 0.25") == 5
        scratch = session.vector("anode")

        # Newton from the last point, the first point from the junction guess, and no gmin stepping
        with session.sweeps_from_last_point():
            assert gmin_runs(session, "dc v1 1 2 0.25") == 0
            continued = session.vector("anode")

        # back in the kit's mode, with the deck's own tolerance
        assert gmin_runs(session, "dc v1 1 2 0.25") == 5
        assert session.reltol() == pytest.approx(1e-4)
    assert continued == pytest.approx(scratch, rel=1e-6)
    assert scratch[[0, -1]] == pytest.approx([diode_voltage(1.0), diode_voltage(2.0)], rel=1e-4)


def diode_voltage(supply, emission=1.2, saturation=1e-14, resistance=1e3):
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    voltage = 0.7
    for _ in range(50):
        voltage = emission * thermal * np.log((supply - voltage) / resistance / saturation + 1)
    return voltage


def test_reltol_is_the_decks_before_any_analysis():
    with Session() as session:
        session.load(CASES / "sweep_diode.sp")
        assert session.reltol() == pytest.approx(1e-4)


def test_sweeps_from_last_point_needs_a_circuit():
    with Session() as session, pytest.raises(SpiceError, match="no circuit"):
        with session.sweeps_from_last_point():
            pass
