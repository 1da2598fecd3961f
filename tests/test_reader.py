import pytest

import rfmeas as rf
from conftest import CASES, assert_fails, run_script


def test_ngspice_file():
    table = rf.read_wrdata(str(CASES / "wrdata_ngspice45.txt"))
    assert table.scale == "frequency"
    assert table.names == ["frequency", "s_1_1", "s_1_2"]
    assert table.x == pytest.approx([1e9, 30.5e9, 60e9])
    assert table.complex("S_1_1")[1] == pytest.approx(-7.460732905892e-02 - 5.611136281791e-01j)
    assert table.complex("s_1_2")[2] == pytest.approx(2.192685745887e-01 - 2.615486999549e-01j)
    with pytest.raises(rf.MeasureError, match="expected real"):
        table.real("s_1_1")


def test_real_and_complex_columns(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(" time a b b c\n 0e0 1e0 2e0 3e0 4e0\n 1e-12 5e0 6e0 7e0 8e0\n")
    table = rf.read_wrdata(str(path))
    assert table.real("a") == pytest.approx([1, 5])
    assert table.complex("b") == pytest.approx([2 + 3j, 6 + 7j])
    assert table.real("c") == pytest.approx([4, 8])
    with pytest.raises(rf.MeasureError, match="expected a complex pair"):
        table.complex("c")


def test_constant_column(tmp_path):
    path = tmp_path / "dcf.txt"
    path.write_text(" frequency dcf x x\n 1e9 -2e-15 1e0 0e0\n 2e9 -2e-15 1e0 0e0\n")
    assert rf.read_wrdata(str(path)).constant("dcf") == -2e-15
    path.write_text(" frequency dcf x x\n 1e9 -2e-15 1e0 0e0\n 2e9 -3e-15 1e0 0e0\n")
    with pytest.raises(rf.MeasureError, match="not constant"):
        rf.read_wrdata(str(path)).constant("dcf")


@pytest.mark.parametrize("case, words", [
    ("wrdata_short_row.txt", ("truncated", "line 4")),
    ("wrdata_header_only.txt", ("truncated", "0 data rows")),
    ("wrdata_one_row.txt", ("truncated", "1 data rows")),
    ("wrdata_text_field.txt", ("garbled", "line 3", "5.61113628179le-01")),
    ("wrdata_nan.txt", ("garbled", "nan")),
    ("wrdata_not_increasing.txt", ("garbled", "not increasing", "line 4")),
    ("wrdata_extra_field.txt", ("garbled", "line 3")),
    ("wrdata_no_header.txt", ("header",)),
    ("wrdata_three_in_row.txt", ("s_1_1", "more than twice")),
    ("wrdata_absent.txt", ("missing",)),
])
def test_bad_files(case, words):
    with pytest.raises(rf.MeasureError) as error:
        rf.read_wrdata(str(CASES / case))
    for word in words:
        assert word in str(error.value)


def test_duplicate_and_wrong_scale(tmp_path):
    path = tmp_path / "dup.txt"
    path.write_text(" time a b a\n 0e0 1e0 2e0 3e0\n 1e0 1e0 2e0 3e0\n")
    with pytest.raises(rf.MeasureError, match="appears twice"):
        rf.read_wrdata(str(path))
    path.write_text(" time a\n 0e0 1e0\n 1e0 1e0\n")
    with pytest.raises(rf.MeasureError, match="expected frequency"):
        rf.read_wrdata(str(path), ("frequency",))


@pytest.mark.parametrize("case, word", [("wrdata_short_row.txt", "truncated"), ("wrdata_text_field.txt", "garbled")])
def test_script_message(case, word):
    message = assert_fails(run_script("noise_post.py", CASES / case), word)
    assert case in message
