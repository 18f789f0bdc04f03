import pytest

from hogpulse.trims import TrimError, cap_bits, lookup, params, read_table, write_table


def test_round_trip(tmp_path):
    path = tmp_path / "trims.csv"
    write_table(path, {"tt": (6, 0.8125), "ss_hot": (2, 1.08)})
    assert read_table(path) == {"tt": (6, 0.8125), "ss_hot": (2, 1.08)}
    assert lookup(path, "ss_hot") == (2, 1.08)


def test_cap_bits_msb_first():
    assert cap_bits(1) == [0, 0, 0, 1]
    assert cap_bits(8) == [1, 0, 0, 0]
    assert "cap3=1 cap2=0 cap1=1 cap0=0" in params(10, 0.5)


@pytest.mark.parametrize("text", [
    "",
    "corner,cap_code\ntt,4\n",
    "corner,cap_code,width_v\ntt,four,0.8\n",
    "corner,cap_code,width_v\ntt,16,0.8\n",
    "corner,cap_code,width_v\ntt,4,-0.1\n",
    "corner,cap_code,width_v\ntt,4,0.8\ntt,5,0.8\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "trims.csv"
    path.write_text(text)
    with pytest.raises(TrimError):
        read_table(path)


def test_missing_corner_and_file(tmp_path):
    path = tmp_path / "trims.csv"
    write_table(path, {"tt": (4, 0.8)})
    with pytest.raises(TrimError):
        lookup(path, "ss_cold")
    with pytest.raises(TrimError):
        read_table(tmp_path / "absent.csv")
