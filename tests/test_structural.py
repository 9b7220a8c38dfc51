import math

import numpy as np
import pytest

from leakfit import stacks, structural
from leakfit.model import DeviceModel, Window
from leakfit.netlist import parse, read
from leakfit.structural import Branch, Member, StructureError

NAND3 = "sky130_fd_sc_hd__nand3_1"
NOR2 = "sky130_fd_sc_hd__nor2_2"


@pytest.fixture(scope="module")
def cells(netlists):
    folder, _ = netlists
    return {name: read(folder / f"{name}.spice")[name] for name in (NAND3, NOR2)}


# OFF NETWORK AND REDUCTION

def test_nand3_pass_devices_stay_above_the_off_device(cells):
    network = structural.off_network(cells[NAND3], "110")
    assert network.polarity == "n" and network.output_high
    (chain,) = structural.chains_of(network, "refined")
    assert [m.gate for m in chain.members] == ["A", "B", "C"]
    assert chain.on == (True, True, False)
    assert chain.groups == (("Y",), ("a_193_47",), ("a_109_47",), ("VGND",))


def test_nand3_on_devices_below_the_off_device_are_shorts(cells):
    network = structural.off_network(cells[NAND3], "011")
    (chain,) = structural.chains_of(network, "refined")
    assert [m.gate for m in chain.members] == ["A"]
    assert chain.groups == (("Y",), ("a_193_47", "a_109_47", "VGND"))


def test_nand3_on_device_between_two_off_devices_is_a_short(cells):
    (chain,) = structural.chains_of(structural.off_network(cells[NAND3], "010"), "refined")
    assert [m.gate for m in chain.members] == ["A", "C"]
    assert chain.groups == (("Y",), ("a_193_47", "a_109_47"), ("VGND",))


def test_nor2_parallel_devices_merge(cells):
    network = structural.off_network(cells[NOR2], "00")
    assert network.polarity == "n"
    chains = structural.chains_of(network, "refined")
    assert sorted((c.members[0].gate, c.members[0].count) for c in chains) == [("A", 2), ("B", 2)]


def test_nor2_pull_up_keeps_its_pass_device(cells):
    network = structural.off_network(cells[NOR2], "10")
    assert network.polarity == "p" and not network.output_high
    (chain,) = structural.chains_of(network, "refined")
    assert [(m.gate, m.count) for m in chain.members] == [("B", 2), ("A", 2)]
    assert chain.on == (True, False)


@pytest.mark.parametrize("vector", ["0", "0100", "01", "2"])
def test_vector_that_does_not_fit_fails(cells, vector):
    cell = cells[NAND3] if len(vector) != 3 else cells[NOR2]
    with pytest.raises(StructureError):
        structural.off_network(cell, vector)


def test_node_held_by_neither_network_fails():
    cell = parse("""
.subckt broken A VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
""")["broken"]
    with pytest.raises(StructureError, match="no path"):
        structural.off_network(cell, "0")
    with pytest.raises(StructureError, match="neither network"):
        structural.off_network(cell, "1")


# PICKS
# The paper level keeps the chains with fewest off devices, and the report
# names the chain that carries most; both picks are tried in both orders.

def member(gate, upper, lower):
    return Member((f"X{gate}",), gate, "nfet_01v8", 0.65, 0.15, upper, lower)


def network_of(branches):
    return structural.OffNetwork("cell", "00", "n", tuple(branches), {}, ())


def test_paper_level_keeps_fewest_off_in_both_orders():
    one = Branch((member("A", "Y", "VGND"),), (False,))
    two = Branch((member("B", "Y", "n1"), member("C", "n1", "VGND")), (False, False))
    for branches in ([one, two], [two, one]):
        kept = structural.chains_of(network_of(branches), "paper")
        assert [c.label for c in kept] == ["A"]
        assert len(structural.chains_of(network_of(branches), "refined")) == 2


def test_chain_that_carries_most_in_both_orders():
    assert structural.dominant({"A": np.array([2.0, 1.0]), "B": np.array([1.0, 3.0])}, 0) == "A"
    assert structural.dominant({"B": np.array([1.0, 3.0]), "A": np.array([2.0, 1.0])}, 1) == "B"
    assert structural.dominant({"B": np.array([1.0]), "A": np.array([1.0])}, 0) == "A"


def test_worst_vector_of_a_level_in_both_orders():
    def judged(pct):
        return {"refined": structural.Judged("refined", pct, 0.0, np.empty(0))}
    assert structural.worst_of({"01": judged(3.0), "10": judged(7.0)}, "refined") == ("10", 7.0)
    assert structural.worst_of({"10": judged(7.0), "01": judged(3.0)}, "refined") == ("10", 7.0)
    failed = {"01": judged(3.0), "10": {"refined": structural.Judged("refined", math.nan, math.nan,
                                                                     np.empty(0), failure="no fold")}}
    assert structural.worst_of(failed, "refined") is None


# CURRENT

def one_window(ln_i0=-30.0, k1=20.0, k2=1.0, k3=25.0, flavour="nfet_01v8", w=0.65, factor=False):
    return DeviceModel(flavour, w, 0.15, "tt", "refined" if factor else "paper", 0.033, factor,
                       [Window((-1, -2, 0), (3, 1, 3), ln_i0, k1, k2, k3)])


def test_parallel_devices_carry_their_count():
    model = one_window()
    doubled = structural.scaled(model, 2)
    assert doubled.current(0.0, 1.8, 0.1) == pytest.approx(2 * model.current(0.0, 1.8, 0.1), rel=1e-12, abs=0)
    assert structural.scaled(model, 1) is model


def test_single_off_device_by_hand():
    # One NMOS between Y at VDD and VGND at VVG, gate at VVG: the paper's law at
    # VG = VS = VVG and VD = VDD.
    cell = parse("""
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
""")["inv"]
    model = one_window()
    network = structural.off_network(cell, "0")
    vvg = np.array([0.0, 0.2])
    found = structural.current(cell, network, {model.name: model}, "paper", 1.8, vvg)
    expected = np.exp(-30.0 + 20.0 * vvg + 1.0 * 1.8 - 25.0 * vvg)
    assert found.total == pytest.approx(expected, rel=1e-12, abs=0)


def test_refined_level_needs_component_tables(cells):
    network = structural.off_network(cells[NAND3], "011")
    model = one_window()
    with pytest.raises(StructureError, match="component"):
        structural.current(cells[NAND3], network, {model.name: model}, "refined", 1.8, np.array([0.1]))


def test_missing_device_model_fails(cells):
    network = structural.off_network(cells[NOR2], "11")
    with pytest.raises(StructureError, match="no paper model"):
        structural.current(cells[NOR2], network, {}, "paper", 1.8, np.array([0.1]))


def test_unknown_level_fails(cells):
    network = structural.off_network(cells[NOR2], "11")
    with pytest.raises(StructureError, match="unknown"):
        structural.current(cells[NOR2], network, {}, "exact", 1.8, np.array([0.1]))


# COMPONENTS AT THE PIN
# Every diffusion draws the same current into its bulk. Those on nodes tied
# to VGND are drawn through the pin in full. Those on a chain's inner nodes
# enter its KCL and reach the pin only in part, the rest coming through the
# device above them.

class EveryDiffusion:
    def __init__(self, amperes):
        self.amperes = amperes

    def out_of_diffusion(self, transistor, side, v_diffusion, v_gate):
        return np.full_like(np.asarray(v_diffusion, dtype=float), self.amperes)


@pytest.mark.parametrize("cell_name, vector, tied, inner", [
    # Y high: VGND and the nodes tied to it through B and C (X2 both sides,
    # X3's source, X5 both sides), and no inner node.
    (NAND3, "011", 5, 0),
    # Y high: VGND alone (X5's source), and four diffusions on the two inner nodes.
    (NAND3, "110", 1, 4),
    # Y low: every NMOS diffusion and the PMOS diffusions on Y, and four on the
    # pull-up's inner node.
    (NOR2, "11", 10, 4),
])
def test_component_currents_reach_the_pin(cells, cell_name, vector, tied, inner):
    cell = cells[cell_name]
    network = structural.off_network(cell, vector)
    models = {m.name: m for m in (one_window(factor=True), one_window(flavour="pfet_01v8_hvt", w=1.0, factor=True))}
    vvg = np.array([0.05, 0.3])
    channel = structural.current(cell, network, models, "refined", 1.8, vvg, EveryDiffusion(0.0)).total
    found = structural.current(cell, network, models, "refined", 1.8, vvg, EveryDiffusion(1e-18))
    assert found.components == pytest.approx(np.full(2, -tied * 1e-18), rel=1e-12, abs=0)
    through_chain = found.total - found.components - channel
    assert np.all(through_chain <= 0) and np.all(through_chain >= -inner * 1e-18)


def test_chain_keeps_kcl_at_its_inner_nodes():
    model = one_window(factor=True)
    vvg = np.array([0.0, 0.2])
    sink = 3e-16

    def sinks(index, node):
        return np.full_like(node, sink * (index + 1))

    currents, nodes = stacks.balanced_many([model] * 3, [vvg] * 3, np.full(2, 1.8), vvg, sinks)
    assert currents[0] - currents[1] == pytest.approx(np.full(2, sink), rel=1e-6, abs=0)
    assert currents[1] - currents[2] == pytest.approx(np.full(2, 2 * sink), rel=1e-6, abs=0)
    assert np.all(nodes[0] > nodes[1]) and np.all(nodes[1] > vvg)


def test_bottom_device_runs_in_reverse_where_the_last_node_takes_more():
    # The last node's sink exceeds what the top device passes at any node above
    # VVG, so the node falls below VVG and the bottom device feeds it from VGND.
    model = one_window(factor=True)
    vvg = np.array([0.1])
    top_alone = stacks.bracketed_many([model], [vvg], np.full(1, 1.8), vvg)[0]
    sink = 3 * np.exp(top_alone[0])
    currents, nodes = stacks.balanced_many([model] * 2, [vvg] * 2, np.full(1, 1.8), vvg,
                                           lambda index, node: np.full_like(node, sink), lowest=np.full(1, -0.45))
    assert nodes[0][0] < vvg[0]
    assert currents[1][0] < 0
    assert currents[0][0] - currents[1][0] == pytest.approx(sink, rel=1e-6, abs=0)


def test_last_node_held_at_the_bottom_fails_without_room_below():
    model = one_window(factor=True)
    vvg = np.array([0.1])
    with pytest.raises(ValueError):
        stacks.balanced_many([model] * 2, [vvg] * 2, np.full(1, 1.8), vvg,
                             lambda index, node: np.full_like(node, 1e-6))


def test_signed_current_in_both_directions():
    model = one_window(factor=True)
    forward = stacks.signed_current(model, 0.0, 0.3, 0.1)
    assert forward > 0
    assert stacks.signed_current(model, 0.0, 0.1, 0.3) == pytest.approx(-model.current(0.0, 0.3, 0.1), rel=1e-12,
                                                                          abs=0)
    assert stacks.signed_current(model, 0.0, 0.2, 0.2) == 0
