import pytest

from leakfit import pending
from leakfit.pending import PendingError


def test_pending_list_holds_no_accuracy_row():
    rows = pending.check(pending.read())
    assert rows


@pytest.mark.parametrize("key", ["leakfit:spec:nfet_01v8_worst_pct", "leakfit:spec:nand3_1_worst_pct",
                                 "leakfit:spec:block_worst_mv", "leakfit-base:spec:stack_pfet_01v8_worst_pct"])
def test_accuracy_row_fails(key):
    with pytest.raises(PendingError, match="accuracy rows"):
        pending.check(pending.parse(f"unbuilt:block  not built yet\n{key}  over by a little\n"))


def test_rows_of_our_own_pass():
    rows = pending.check(pending.parse("# comment\nunbuilt:footer  not built yet\n"
                                       "miss:pfet_01v8_hvt_w1_l0.15/ss_110C_1v60  split error 6.1 %\n"
                                       "leakfit:faults:footer_dropped  its part is not built yet\n"))
    assert list(rows) == ["unbuilt:footer", "miss:pfet_01v8_hvt_w1_l0.15/ss_110C_1v60",
                          "leakfit:faults:footer_dropped"]


def test_row_without_reason_fails():
    with pytest.raises(PendingError, match="no reason"):
        pending.parse("unbuilt:footer\n")


def test_row_standing_twice_fails():
    with pytest.raises(PendingError, match="twice"):
        pending.parse("unbuilt:footer  a\nunbuilt:footer  b\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot read"):
        pending.read(tmp_path / "pending")
