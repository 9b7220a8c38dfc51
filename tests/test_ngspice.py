import numpy as np
import pytest

from conftest import CASES, FIXTURES
from leakfit.cache import simulate
from leakfit import ngspice
from leakfit.ngspice import NgspiceError, Session, Sweep, problems, run_sweep

NFET = "@m.xm1.msky130_fd_pr__nfet_01v8"


class ReplaySession:
    """Answers every command with one captured ngspice log."""

    deck = "replay"

    def __init__(self, lines, points=3):
        self.lines = lines
        self.points = points
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        return list(self.lines)

    def vector(self, name):
        return np.zeros(self.points)


# FALLBACK DETECTION

def test_fallback_log_fails():
    lines = (FIXTURES / "ngspice_fallback.txt").read_text().splitlines()
    assert any("Transient op started" in line for line in problems(lines))
    session = ReplaySession(lines, points=9)
    with pytest.raises(NgspiceError, match="continuation"):
        run_sweep(session, Sweep("v2", 0, 1, 0.5), ["v(1)"])
    assert any(c.startswith("dc v2 0.5 ") for c in session.commands)


def test_clean_log_passes():
    lines = ["stdout Doing analysis at TEMP = 110.000000 and TNOM = 27.000000",
             "stdout Using SPARSE 1.3 as Direct Linear Solver", "stdout No. of Data Rows : 3"]
    assert problems(lines) == []
    data, retried = run_sweep(ReplaySession(lines), Sweep("v2", 0, 1, 0.5), ["v(1)"])
    assert retried == 0


def test_sweep_off_its_stop_raises():
    with pytest.raises(NgspiceError, match="does not land"):
        Sweep("vd", 0, 1, 0.3).values


# GMIN AND SOURCE STEPPING

COMPLETED_SWEEP = Sweep("vsupply", 8, 10, 1)
FAILED_SWEEP = Sweep("vsupply", 98, 100, 1)

# square-law stack of gmin_completed.sp
STACK_GAIN = 1e-4
STACK_LOAD = 100e3
STACK_TOLERANCE = 1e-5


def stack_middle(supply):
    """Middle node of the stack from k*m^2 = (supply - 2*m)/R."""
    product = STACK_GAIN * STACK_LOAD
    return (np.sqrt(1 + product * supply) - 1) / product


def captured(name):
    return (FIXTURES / name).read_text().splitlines()


class RecordedSession:
    """A live session that keeps every line ngspice printed."""

    def __init__(self, session):
        self.session = session
        self.deck = session.deck
        self.log = []

    def command(self, text):
        lines = self.session.command(text)
        self.log += lines
        return lines

    def vector(self, name):
        return self.session.vector(name)


def loaded(name):
    session = Session.get()
    session.load((CASES / name).read_text(), str(CASES / name))
    return RecordedSession(session)


def test_completed_gmin_stepping_is_kept():
    lines = captured("ngspice_gmin_completed.txt")
    assert any("Warning: singular matrix" in line for line in lines)
    assert any("Note: Dynamic gmin stepping completed" in line for line in lines)
    assert problems(lines) == []
    session = ReplaySession(lines)
    data, retried = run_sweep(session, COMPLETED_SWEEP, ["v(middle)"])
    assert retried == 0
    assert session.commands == [COMPLETED_SWEEP.command()]


def test_failed_gmin_stepping_is_refused():
    lines = captured("ngspice_gmin_failed.txt")
    assert any("Note: Source stepping completed" in line for line in lines)
    assert problems(lines) == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"]
    session = ReplaySession(lines)
    with pytest.raises(NgspiceError, match="continuation"):
        run_sweep(session, FAILED_SWEEP, ["v(anode)"])
    assert any(c.startswith("dc vsupply 99 ") for c in session.commands)


def completed_log_altered(change):
    lines = captured("ngspice_gmin_completed.txt")
    note = next(i for i, line in enumerate(lines) if "gmin stepping completed" in line)
    return change(lines, note)


@pytest.mark.parametrize("change", [
    lambda lines, note: lines[:note],
    lambda lines, note: lines[:note] + ["stderr "] + lines[note + 1:],
    lambda lines, note: [lines[note]] + lines[:note] + lines[note + 1:],
    lambda lines, note: lines + ["stderr Warning: Dynamic gmin stepping failed"],
    lambda lines, note: lines + ["stderr Note: Transient op started"],
    lambda lines, note: lines[:note] + ["stderr Warning: source stepping failed"] + lines[note:],
    lambda lines, note: lines[:note] + ["stderr Error: ONEequilSolve: No Convergence"] + lines[note:],
    lambda lines, note: lines[:note] + [lines[note] + " singular matrix"] + lines[note + 1:],
], ids=["cut before note", "note blank", "note first", "failed after", "transient op after",
        "source failed before", "error before", "note garbled"])
def test_altered_completed_log_is_refused(change):
    assert problems(completed_log_altered(change)) != []


def test_completion_note_alone_with_failure_is_refused():
    lines = ["stderr Note: Dynamic gmin stepping completed", "stderr Warning: Dynamic gmin stepping failed"]
    assert problems(lines) == ["Warning: Dynamic gmin stepping failed"]
    assert problems(lines[::-1]) == ["Warning: Dynamic gmin stepping failed"]


@pytest.mark.ngspice
def test_completed_gmin_stepping_live():
    session = loaded("gmin_completed.sp")
    data, retried = run_sweep(session, COMPLETED_SWEEP, ["v(top)", "v(middle)"])
    assert any("Dynamic gmin stepping completed" in line for line in session.log)
    assert any("singular matrix" in line for line in session.log)
    assert problems(session.log) == []
    assert retried == 0
    middle = stack_middle(COMPLETED_SWEEP.values)
    assert data["v(middle)"] == pytest.approx(middle, rel=STACK_TOLERANCE, abs=0)
    assert data["v(top)"] == pytest.approx(2 * middle, rel=STACK_TOLERANCE, abs=0)


@pytest.mark.ngspice
def test_failed_gmin_stepping_live():
    session = loaded("gmin_failed.sp")
    with pytest.raises(NgspiceError, match="continuation"):
        run_sweep(session, FAILED_SWEEP, ["v(anode)"])
    assert any("Dynamic gmin stepping failed" in line for line in session.log)
    assert problems(session.log) != []


# DEVICE CIRCUIT READINGS

def single_device_deck(tt, vd, vg, vs):
    corner, header = tt
    return (f"* one nfet\n.include {header}\n.option gmin=1e-18 abstol=1e-18\n"
            "xm1 d g s 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            f"vd d 0 {vd}\nvg g 0 {vg}\nvs s 0 {vs}\n"
            "vsentinel sentinel 0 1\nxsentinel sentinel 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.end\n")


def test_channel_current_against_instance(tt, tmp_path):
    # VS 0.1 V, VGS -0.3 V, VDS 1.2 V: the channel is 9.10 fA and the two
    # junctions carry 10.0 and 9.04 fA, so the terminals cannot give it.
    deck = single_device_deck(tt, 1.3, -0.2, 0.1)
    saves = [f"{NFET}[id]", f"{NFET}[ibd]", f"{NFET}[ibs]", f"{NFET}[igidl]", "i(vd)", "i(vs)"]
    data = simulate(deck, tmp_path / "one.sp", [Sweep("vd", 1.3, 1.3, 1.0)], saves)[0]
    channel = data[f"{NFET}[id]"][0]
    drain_terminal = -data["i(vd)"][0]
    junctions = data[f"{NFET}[ibd]"][0]
    assert channel == pytest.approx(9.10e-15, rel=0.01, abs=0)
    assert abs(junctions) == pytest.approx(10.0e-15, rel=0.01, abs=0)
    assert abs(data[f"{NFET}[ibs]"][0]) == pytest.approx(9.04e-15, rel=0.01, abs=0)
    assert drain_terminal == pytest.approx(channel + abs(junctions) + data[f"{NFET}[igidl]"][0], rel=0.01, abs=0)
    terminal_difference = drain_terminal - abs(junctions) - abs(data[f"{NFET}[ibs]"][0])
    assert abs(terminal_difference / channel - 1) > 0.5


def test_sentinel_reads_same(tt, tmp_path):
    deck = single_device_deck(tt, 1.3, -0.2, 0.1)
    sentinel = "@m.xsentinel.msky130_fd_pr__nfet_01v8[id]"
    data = simulate(deck, tmp_path / "one.sp", [Sweep("vd", 0.3, 1.5, 0.1)], [sentinel, f"{NFET}[id]"],
                    sentinel=sentinel)[0]
    assert np.ptp(data[sentinel]) == 0
    assert np.all(np.diff(data[f"{NFET}[id]"]) > 0)


def test_moving_sentinel_is_refused(tt, tmp_path):
    deck = single_device_deck(tt, 1.3, -0.2, 0.1)
    with pytest.raises(NgspiceError, match="sentinel"):
        simulate(deck, tmp_path / "one.sp", [Sweep("vd", 0.3, 1.5, 0.1)], [f"{NFET}[id]"],
                 sentinel=f"{NFET}[id]")


def test_ngspice_error_names_deck(tmp_path):
    deck = "* bad model\nxm1 d g s 0 sky130_fd_pr__nfet_nokit w=1 l=1\nvd d 0 1\n.end\n"
    with pytest.raises(NgspiceError) as raised:
        simulate(deck, tmp_path / "bad.sp", [Sweep("vd", 0, 1, 0.5)], ["i(vd)"])
    assert "bad.sp" in str(raised.value)


def test_session_opens_afresh_after_its_loads(tt, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "LOADS_PER_SESSION", 2)
    ngspice.Session.get()
    readings, sessions = [], []
    for vd in (1.3, 1.2, 1.3, 1.2, 1.3):
        deck = single_device_deck(tt, vd, -0.2, 0.1)
        readings.append(simulate(deck, tmp_path / "one.sp", [Sweep("vd", vd, vd, 1.0)], [f"{NFET}[id]"])[0])
        sessions.append(ngspice.Session.get())
    assert sessions[0] is not sessions[2] and sessions[2] is not sessions[4]
    assert all(np.array_equal(readings[0][f"{NFET}[id]"], r[f"{NFET}[id]"]) for r in readings[2::2])
    assert not np.array_equal(readings[0][f"{NFET}[id]"], readings[1][f"{NFET}[id]"])
