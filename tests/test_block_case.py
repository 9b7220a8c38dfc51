import pytest

from leakfit import block, composition
from leakfit.netlist import read_all

from conftest import CASES

CASE = CASES / "block_gates16.toml"


@pytest.fixture(scope="module")
def cells(netlists):
    folder, combined = netlists
    return read_all([combined])


def written(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


# CASE FILE

def test_case_reads_and_ranks_every_instance(cells):
    case = composition.load_case(CASE, cells)
    assert len(case.instances) == 16 and len(case.sample) <= 8
    placed = set(case.inputs)
    for instance in case.order:
        cell = cells[instance.cell]
        assert all(instance.pins[p] in placed for p in cell.inputs)
        placed.update(instance.pins[p] for p in cell.outputs)


@pytest.mark.parametrize("change, message", [
    (('cell = "sky130_fd_sc_hd__nor2_2"\npins = { A = "p6"', 'cell = "sky130_fd_sc_hd__nor9_9"\npins = { A = "p6"'),
     "unknown cell sky130_fd_sc_hd__nor9_9"),
    (('pins = { A = "p6", B = "p7", Y = "n3" }', 'pins = { A = "p6", Y = "n3" }'), "pin B .* is left open"),
    (('"01001000", "11101010"', '"0100100", "11101010"'), "must be 8 characters"),
    (('"01001000", "11101010"', '"0100100x", "11101010"'), "must be 8 characters"),
    (('pins = { A = "n1", B = "n3", Y = "n7" }', 'pins = { A = "n1", B = "n99", Y = "n7" }'), "nothing drives"),
    (('pins = { A = "n1", B = "n3", Y = "n7" }', 'pins = { A = "n1", B = "n3", Y = "n3" }'), "driven by"),
    (('pins = { A = "p0", B = "p1", C = "p2", Y = "n1" }', 'pins = { A = "p0", B = "p1", C = "n16", Y = "n1" }'),
     "combinational loop"),
    (('pins = { A = "p6", B = "p7", Y = "n3" }', 'pins = { A = "p6", B = "p7", Y = "n3", D = "p1" }'), "has no pin D"),
    (('name = "u2"', 'name = "u1"'), "u1 used twice"),
    (('[block]', '[blok]'), "one \\[block\\] table"),
    (('inputs = [', 'inputs = 3\nx = ['), "not TOML|needs name"),
])
def test_garbled_case_fails_with_a_clear_message(cells, tmp_path, change, message):
    text = CASE.read_text()
    assert change[0] in text
    with pytest.raises(composition.CaseError, match=message):
        composition.load_case(written(tmp_path, text.replace(change[0], change[1], 1)), cells)


def test_missing_case_file_fails(cells, tmp_path):
    with pytest.raises(composition.CaseError, match="cannot read"):
        composition.load_case(tmp_path / "none.toml", cells)


def test_sample_of_more_than_eight_fails(cells, tmp_path):
    text = CASE.read_text().replace('"00000000"]', '"00000000", "00000001", "00000010"]')
    with pytest.raises(composition.CaseError, match="one to eight"):
        composition.load_case(written(tmp_path, text), cells)


# LOGIC

@pytest.mark.parametrize("cell, inputs, output", [
    ("sky130_fd_sc_hd__nand3_1", "111", False), ("sky130_fd_sc_hd__nand3_1", "110", True),
    ("sky130_fd_sc_hd__nand3_1", "011", True), ("sky130_fd_sc_hd__nor2_2", "00", True),
    ("sky130_fd_sc_hd__nor2_2", "10", False), ("sky130_fd_sc_hd__nor2_2", "01", False),
])
def test_cells_evaluate_from_their_transistors(cells, cell, inputs, output):
    found = composition.evaluate_cell(cells[cell], {p: v == "1" for p, v in zip(cells[cell].inputs, inputs)})
    assert found["Y"] is output


def test_instance_vectors_mark_primary_lows_as_always_on(cells):
    case = composition.load_case(CASE, cells)
    found = composition.instance_vectors(case, cells, "01001000")
    assert found["u1"] == "L1L"
    assert found["u3"] == "LL"
    assert found["u7"] == "11"
    assert found["u12"] == "00"
    assert set("".join(found.values())) <= set("01L")


def test_sample_holds_a_vector_with_a_quarter_of_its_gates_on_a_slow_node(cells):
    case = composition.load_case(CASE, cells)

    def slow(vector):
        found = composition.instance_vectors(case, cells, vector)
        return sum(i.cell.endswith("nor2_2") and found[i.name][0] == "1" and found[i.name][1] in "0L"
                   for i in case.instances)

    assert max(slow(v) for v in case.sample) * 4 >= len(case.instances)


def test_footer_rule_is_the_total_nmos_width(cells):
    case = composition.load_case(CASE, cells)
    widths = block.footer_widths(case, cells)
    assert widths["rule"] == pytest.approx(7 * 3 * 0.65 + 9 * 4 * 0.65)
    assert widths["quarter"] == pytest.approx(widths["rule"] / 4)


def test_cells_take_every_plain_vector_and_the_l_vectors_the_sample_needs(cells):
    from leakfit.cli import cell_vectors

    case = composition.load_case(CASE, cells)
    nand = cells["sky130_fd_sc_hd__nand3_1"]
    found = cell_vectors(nand, [case], cells)
    assert found[:8] == ["000", "001", "010", "011", "100", "101", "110", "111"]
    extra = found[8:]
    assert extra and all("L" in v for v in extra) and extra == sorted(extra)
    needed = composition.needed_vectors(case, cells)["sky130_fd_sc_hd__nand3_1"]
    assert set(needed) <= set(found)
