import io

import pytest

from conftest import CASES
from leakfit import cli
from leakfit.corners import SetupError, corner, header, kit_paths, load_corners
from leakfit.netlist import NetlistError, parse, read, spice_number


def test_corners_come_from_the_locked_limits():
    kit, corners = load_corners()
    assert kit == "sky130hd"
    assert {c.name: (c.process, c.vdd, c.temp) for c in corners.values()} == {
        "tt_110C_1v80": ("tt", 1.8, 110), "ss_110C_1v60": ("ss", 1.6, 110), "ff_110C_1v95": ("ff", 1.95, 110)}


def test_unknown_corner_fails():
    with pytest.raises(SetupError, match="unknown corner 'tt_025C_1v80'"):
        corner("tt_025C_1v80")


def test_unknown_corner_fails_on_the_command_line(capsys):
    assert cli.main(["run", "--corners", "tt_110C_1v80,xx_110C_1v80"]) == 1
    assert "unknown corner xx_110C_1v80" in capsys.readouterr().err


def test_wrong_kit_fails():
    with pytest.raises(SetupError, match="unknown kit 'nokit'"):
        kit_paths("nokit")
    with pytest.raises(SetupError, match="nokit"):
        header(corner("tt_110C_1v80"), kit="nokit")


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SetupError, match="missing"):
        kit_paths("sky130hd")


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError, match="lacks a numeric w or l"):
        read(CASES / "garbled_cell.spice")


def test_netlist_without_ends_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        parse(".subckt open A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read(tmp_path / "absent.spice")


def test_unknown_device_fails():
    with pytest.raises(NetlistError, match="not a characterised flavour"):
        parse(".subckt odd A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_nokit w=1 l=0.15\n.ends odd\n")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["bench", "cells"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [("0.65", 0.65), ("650000u", 0.65), ("6.5e+05u", 0.65),
                                         ("1meg", 1e6), ("2m", 2e-3), ("150n", 1.5e-7)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "w", "0.6.5", "--1", "u1"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_scaled_units_read_as_extracted_ones():
    cell = read(CASES / "scaled_units_cell.spice")["scaled_inv"]
    assert [(t.flavour, t.w, t.l) for t in cell.transistors] == [
        ("nfet_01v8", 0.65, 0.15), ("nfet_01v8", 0.65, 0.15), ("pfet_01v8_hvt", 1.0, 0.15)]


def test_progress_line_names_its_corner():
    stream = io.StringIO()
    cli.progress("ss_110C_1v60", stream)("device pfet_01v8_w1_l0.15 at ss_110C_1v60: 884 windows, 61.2 s")
    assert stream.getvalue() == ("progress ss_110C_1v60: device pfet_01v8_w1_l0.15 at ss_110C_1v60: "
                                 "884 windows, 61.2 s\n")


def test_junction_geometry_is_read_where_given():
    cells = parse(".subckt inv A VGND VNB VPB VPWR Y\n"
                  "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15\n"
                  "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    with_junctions, without = cells["inv"].transistors
    assert (with_junctions.drain_area, with_junctions.source_area) == (0.169, 0.08775)
    assert (with_junctions.drain_perimeter, with_junctions.source_perimeter) == (1.82, 0.92)
    assert (without.drain_area, without.source_area, without.drain_perimeter, without.source_perimeter) == \
        (None, None, None, None)


def test_garbled_junction_geometry_fails():
    with pytest.raises(NetlistError, match="ad=big"):
        parse(".subckt inv A VGND VNB VPB VPWR Y\n"
              "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=big w=0.65 l=0.15\n.ends\n")
