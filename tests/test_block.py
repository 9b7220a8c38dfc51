import numpy as np
import pytest

from leakfit import block, composition
from leakfit.cache import simulate_analyses
from leakfit.netlist import read_all
from leakfit.ngspice import STALL_ADVANCE, STALL_STEPS, NgspiceError, StallError, Transient, _Watch, stall_point

from conftest import CASES


@pytest.fixture(scope="module")
def cells(netlists):
    folder, combined = netlists
    return read_all([combined])


# STALL RULE

def steps(advance_per_step, count=STALL_STEPS * 3, start=1e-9):
    return start + advance_per_step * np.arange(count + 1)


@pytest.mark.parametrize("share, stalls", [(0.99, True), (1.01, False)])
def test_stall_rule_either_side_of_its_limit(share, stalls):
    time = np.concatenate([steps(1e-12, 50, 0.0), steps(share * STALL_ADVANCE / STALL_STEPS, 400, 5e-11)[1:]])
    found = stall_point(time)
    assert (found is not None) is stalls
    if stalls:
        assert time[found] - time[found - STALL_STEPS] < STALL_ADVANCE


def test_stall_rule_needs_more_than_its_window():
    assert stall_point(np.zeros(STALL_STEPS)) is None
    assert stall_point(np.zeros(STALL_STEPS + 1)) == STALL_STEPS


def test_watch_in_pieces_finds_the_stall_that_a_whole_check_finds():
    time = np.concatenate([steps(1e-12, 1000, 0.0), steps(1e-17, 300, 1.1e-9)[1:], steps(1e-12, 500, 1.2e-9)[1:]])
    watch = _Watch(10 ** 6)
    reasons = [watch(list(time[:end])) for end in range(150, len(time) + 1, 137)]
    assert "stall" in reasons
    assert watch.stalled == stall_point(time)


def test_watch_stops_one_point_past_its_cap():
    watch = _Watch(100)
    assert watch(list(steps(1e-12, 99))) is None
    assert watch(list(steps(1e-12, 100))) == "cap"


def linear_load_deck():
    return ("* rc with a tiny forced step\n.option method=gear\n"
            "v1 in 0 pwl(0 0 1n 0 1.1n 1)\nr1 in out 1k\nc1 out 0 10f\n.end\n")


def test_deck_forced_to_a_tiny_step_fails_on_the_stall_rule(tmp_path):
    tiny = Transient(1e-9, 1e-16, 10 ** 8)
    with pytest.raises(StallError, match="stalled at") as caught:
        simulate_analyses(linear_load_deck(), tmp_path / "tiny.sp", [tiny], ["v(out)"])
    assert caught.value.last_time < 1e-13


# STEP BOUND

@pytest.fixture(scope="module")
def pair_run(cells, tt, tmp_path_factory):
    corner, header = tt
    folder = tmp_path_factory.mktemp("pair")
    case = composition.load_case(CASES / "block_pair.toml", cells)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(c.text() for c in cells.values()))
    deck = block.block_deck(case, cells, corner, header, netlist, case.sample[0], 4.55)
    stop, largest = 20e-9, 2e-12
    first = Transient(stop, largest, block.step_bound(stop, largest), alters=["alter voffset dc = 0"])
    (run,) = simulate_analyses(deck, folder / "pair.sp", [first], ["v(vgnd)"])
    return deck, folder, stop, largest, len(run["time"])


@pytest.mark.parametrize("margin, passes", [(-1, False), (0, True)])
def test_step_bound_just_below_and_at_a_small_block_step_count(pair_run, margin, passes):
    deck, folder, stop, largest, count = pair_run
    bounded = Transient(stop, largest, count + margin, alters=["alter voffset dc = 0"])
    if passes:
        (run,) = simulate_analyses(deck, folder / "bound.sp", [bounded], ["v(vgnd)"])
        assert len(run["time"]) == count
    else:
        with pytest.raises(NgspiceError, match=f"cap of {count - 1} points"):
            simulate_analyses(deck, folder / "bound.sp", [bounded], ["v(vgnd)"])


def test_step_bound_scales_with_the_finer_step():
    assert block.step_bound(1e-3, 1e-7) == 10000 + block.EDGE_STEPS
    assert block.step_bound(1e-3, 2.5e-8) == 40000 + block.EDGE_STEPS


# RETRY AT A LOOSER CHARGE TOLERANCE

class Outcomes:
    def __init__(self, stalls):
        self.stalls = list(stalls)
        self.chgtols = []

    def __call__(self, deck, path, corner, stop, divisor, saves, cache):
        self.chgtols.append(float(deck.split("chgtol=")[1].split()[0]))
        if self.stalls:
            raise StallError("stalled", self.stalls.pop(0))
        time = np.concatenate([[0.0, 1e-9], np.geomspace(1.1e-9, stop, 400)])
        vvg = np.where(time < 1.1e-9, 0.0, 0.1 - 0.3 * np.exp(-time / 2e-5))
        run = {"time": time, "v(vgnd)": vvg}
        run.update({name: np.full(len(time), -1e-10) for name in saves[1:]})
        run["seconds"] = np.array(1.0)
        return ({"v(vgnd)": np.array([0.1])}, run), stop * block.STEP_SHARE / divisor


def small_case(cells):
    return composition.load_case(CASES / "block_pair.toml", cells)


def test_run_that_stalls_at_the_edge_runs_again_at_the_looser_tolerance(cells, tt, tmp_path, monkeypatch):
    outcomes = Outcomes([1.1002e-9])
    monkeypatch.setattr(block, "_run", outcomes)
    found = block.reference(small_case(cells), cells, tt[0], tt[1], "cells.spice", tmp_path, None, "rule", 4.55,
                            "1110")
    assert outcomes.chgtols == [block.CHGTOL, block.STALL_CHGTOL]
    assert found.chgtol == block.STALL_CHGTOL and "stalled at 1.1002e-09" in found.stalls[0]


def test_stall_after_the_first_sample_is_not_run_again(cells, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(block, "_run", Outcomes([5e-6]))
    with pytest.raises(StallError):
        block.reference(small_case(cells), cells, tt[0], tt[1], "cells.spice", tmp_path, None, "rule", 4.55, "1110")


def test_second_stall_at_the_looser_tolerance_fails(cells, tt, tmp_path, monkeypatch):
    monkeypatch.setattr(block, "_run", Outcomes([1.1002e-9, 1.1003e-9]))
    with pytest.raises(StallError):
        block.reference(small_case(cells), cells, tt[0], tt[1], "cells.spice", tmp_path, None, "rule", 4.55, "1110")


# SETTLING, SAMPLES AND CHARGE

@pytest.mark.parametrize("offset_mv, settled", [(0.99, True), (1.01, False)])
def test_settle_time_either_side_of_one_millivolt(offset_mv, settled):
    time = np.linspace(0, 1e-3, 1001)
    vvg = 0.1 - 0.2 * np.exp(-time / 1e-4)
    vvg[-1] = 0.1 + offset_mv * 1e-3
    found = block.settle_time(time, vvg, 0.1, 0.0)
    assert (found is not None) is settled


def test_settle_time_is_when_vvg_stays_within_the_band():
    time = np.linspace(0, 10, 11)
    vvg = np.array([0.0, 0.0995, 0.09, 0.0995, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1])
    assert block.settle_time(time, vvg, 0.1, 0.0) == 3.0


def test_samples_are_log_spaced_from_one_nanosecond_after_the_edge():
    times = block.sample_times(1e-4)
    assert len(times) == 18 and times[0] == pytest.approx(2e-9) and times[-1] == pytest.approx(1e-4)
    assert np.allclose(np.diff(np.log(times)), np.log(times[1] / times[0]))
    with pytest.raises(ValueError):
        block.sample_times(1.5e-9)


def test_delivered_charge_of_a_supply_is_positive():
    time = np.linspace(0, 1e-6, 101)
    assert block.delivered_charge(time, np.full(101, -2e-9), [0.5e-6, 1e-6]) == pytest.approx([1e-15, 2e-15])


@pytest.mark.parametrize("leakage, most, least", [
    ({"01": 3.0, "10": 1.0, "11": 2.0}, "01", "10"),
    ({"01": 1.0, "10": 3.0, "11": 2.0}, "10", "01"),
])
def test_extremes_in_either_order(leakage, most, least):
    assert block.extremes(leakage) == (most, least)


def test_sample_without_the_most_leaky_vector_fails(cells):
    case = small_case(cells)
    with pytest.raises(composition.CaseError, match="most leaky vector 0000"):
        block.check_sample(case, {"0000": 3.0, "1110": 1.0, "1111": 2.0}, "tt_110C_1v80")
    with pytest.raises(composition.CaseError, match="least leaky 0000"):
        block.check_sample(case, {"0000": 1.0, "1110": 3.0}, "tt_110C_1v80")
    assert block.check_sample(case, {"1110": 2.0}, "tt_110C_1v80") == ("1110", "1110")


# REPEAT

def fake_reference(times, samples, wave=None):
    return block.Reference("pair", "rule", 4.55, "tt", "1110", 1e-17, 1e-4, 1e-3, 1e-7, 10000, 0.1, -0.2, 1.1e-9,
                           times[-1], 0.1, list(times), list(samples), {}, {}, 1.0, [], wave)


@pytest.mark.parametrize("shift_mv, passes", [(1.49, True), (1.51, False)])
def test_repeat_shift_either_side_of_its_limit(shift_mv, passes):
    times = np.geomspace(2e-9, 1e-4, 18)
    samples = 0.1 - 0.3 * np.exp(-times / 2e-5)
    wave_time = np.geomspace(1e-9, 2e-4, 4000)
    wave = 0.1 - 0.3 * np.exp(-wave_time / 2e-5)
    wave = np.where(np.abs(wave_time - times[5]) < times[5] * 0.01, wave + shift_mv * 1e-3, wave)
    found = block.compare_repeat(fake_reference(times, samples), fake_reference(times, samples, (wave_time, wave)))
    assert found.shift_mv == pytest.approx(shift_mv, abs=0.02)
    assert found.passes is passes


def test_repeat_that_ends_early_fails():
    times = np.geomspace(2e-9, 1e-4, 18)
    short = (np.linspace(0, 5e-5, 100), np.zeros(100))
    with pytest.raises(ValueError, match="ends at"):
        block.compare_repeat(fake_reference(times, times), fake_reference(times, times, short))


def test_repeat_may_fall_back_to_the_default_tolerance(cells, tt, tmp_path, monkeypatch):
    outcomes = Outcomes([1.0002e-9, 1.0004e-9])
    monkeypatch.setattr(block, "_run", outcomes)
    first = fake_reference([2e-9, 1e-4], [0.0, 0.1])
    found = block.repeat(small_case(cells), cells, tt[0], tt[1], "cells.spice", tmp_path, None, first)
    assert outcomes.chgtols == [block.CHGTOL, block.STALL_CHGTOL, block.DEFAULT_CHGTOL]
    assert found.finer.chgtol == block.DEFAULT_CHGTOL and found.finer.reltol == block.REPEAT_RELTOL


# SECOND SIMULATION

def test_ungated_leakage_against_the_cells_own_circuits(cells, tt, tmp_path):
    # pair at 1110 puts nand3_1 at 111 and nor2_2 at 0L. Each cell's circuit
    # at VVG = 0 reads its own VGND current, and the two add up to the
    # ungated block's ground current.
    from leakfit import cells as cell_circuits
    from leakfit.cache import simulate
    from leakfit.ngspice import Sweep

    corner, header = tt
    case = small_case(cells)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(c.text() for c in cells.values()))
    assert composition.instance_vectors(case, cells, "1110") == {"u1": "111", "u2": "0L"}
    total = 0.0
    for name, vector in (("sky130_fd_sc_hd__nand3_1", "111"), ("sky130_fd_sc_hd__nor2_2", "0L")):
        cell = cells[name]
        deck = cell_circuits.cell_deck(corner, header, netlist, cell)
        sweep = Sweep("vvg", 0.0, 0.0, 1.0, alters=cell_circuits.vector_alters(cell, vector, corner.vdd))
        (run,) = simulate(deck, tmp_path / f"{cell.short_name}.sp", [sweep], [cell_circuits.PIN_CURRENT])
        total += float(run[cell_circuits.PIN_CURRENT][0])
    found = block.ungated(case, cells, corner, header, netlist, tmp_path, None, ["1110"])["1110"]
    assert total > 0 and found.ground > 0
    assert found.ground == pytest.approx(total, rel=1e-3), f"block {found.ground:.5e} A, cells {total:.5e} A"


def test_cached_transient_keeps_its_own_wall_time(tmp_path, cache):
    run = Transient(1e-9, 1e-11, 400)
    deck = "* rc\nv1 in 0 pwl(0 0 1n 1)\nr1 in out 1k\nc1 out 0 10f\n.end\n"
    (first,) = simulate_analyses(deck, tmp_path / "rc.sp", [run], ["v(out)"], cache)
    (again,) = simulate_analyses(deck, tmp_path / "rc.sp", [run], ["v(out)"], cache)
    assert float(first["seconds"]) > 0
    assert float(again["seconds"]) == float(first["seconds"])


@pytest.mark.parametrize("shifts", [(0.4, 1.2), (1.2, 0.4)])
def test_block_repeat_figure_is_the_larger_shift_in_either_order(shifts):
    repeats = [block.Repeat(fake_reference([2e-9], [0.0]), None, shift, 2e-9) for shift in shifts]
    for repeat, size in zip(repeats, ("rule", "quarter")):
        repeat.first.size = size
    found = block.BlockStudy(None, "tt_110C_1v80", {}, (), [], repeats, 0.0)
    assert found.repeat_mv == 1.2


def test_run_that_does_not_settle_runs_longer_at_the_setting_that_ran(cells, tt, tmp_path, monkeypatch):
    outcomes = Outcomes([1.1002e-9])
    stops = []

    def unsettled_first(deck, path, corner, stop, divisor, saves, cache):
        stops.append(stop)
        found, max_step = outcomes(deck, path, corner, stop, divisor, saves, cache)
        if len(stops) == 2:
            found[1]["v(vgnd)"][-1] += 0.01
        return found, max_step

    monkeypatch.setattr(block, "_run", unsettled_first)
    found = block.reference(small_case(cells), cells, tt[0], tt[1], "cells.spice", tmp_path, None, "rule", 4.55,
                            "1110")
    assert stops == [block.FIRST_STOP, block.FIRST_STOP, 4 * block.FIRST_STOP]
    assert outcomes.chgtols == [block.CHGTOL, block.STALL_CHGTOL, block.STALL_CHGTOL]
    assert found.stop == 4 * block.FIRST_STOP
