import pytest

from hogpulse.netlist import NetlistError, main, merge_fingers

BANK = """* bank, extracted by Magic
.subckt bank tank gate vss
X0 vss g d vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.5p ps=2.5u w=5u l=0.13u pre_layout=0
X1 d g vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 d g vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=5u l=0.13u pre_layout=0
X3 tank d cap_cmim l=6.5u w=4u
X4 d g2 vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=5u l=0.13u pre_layout=0
X5 d g vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.13u pre_layout=0
Cw0 d vss 1.5e-15
.ends bank
"""


def params(line):
    return dict(token.split("=") for token in line.split()[6:])


def test_parallel_fingers_become_one_device():
    merged, before, after = merge_fingers(BANK)
    assert (before, after) == (5, 3)
    devices = [line for line in merged.splitlines() if "sg13_lv_nmos" in line]
    first = params(devices[0])
    assert devices[0].split()[:6] == ["X0", "vss", "g", "d", "vss", "sg13_lv_nmos"]
    assert float(first["w"]) == pytest.approx(5e-6)
    assert first["m"] == "3"
    # drain and source sizes follow the nets when a finger is drawn the other way round
    assert float(first["ad"]) * 3 == pytest.approx(2.4e-12)
    assert float(first["as"]) * 3 == pytest.approx(1.5e-12)
    assert float(first["pd"]) * 3 == pytest.approx(13.26e-6)
    assert float(first["ps"]) * 3 == pytest.approx(7.5e-6)
    assert first["pre_layout"] == "0"


def test_other_gate_or_width_stays_apart():
    merged, _, _ = merge_fingers(BANK)
    devices = [line for line in merged.splitlines() if "sg13_lv_nmos" in line]
    assert devices[1].split()[2] == "g2" and params(devices[1])["m"] == "1"
    assert float(params(devices[2])["w"]) == pytest.approx(2e-6)


def test_everything_else_kept_in_order():
    merged, _, _ = merge_fingers(BANK)
    lines = merged.splitlines()
    assert lines[0] == "* bank, extracted by Magic"
    assert "X3 tank d cap_cmim l=6.5u w=4u" in lines
    assert lines.index("Cw0 d vss 1.5e-15") < lines.index(".ends bank")


@pytest.mark.parametrize("line", [
    "X9 d g vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p w=5u l=0.13u",
    "X9 d g vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=five l=0.13u",
    "X9 d g vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=5u l=0.13u ng=2",
    "X9 d g vss vss sg13_lv_nmos ad=0.5p pd 2.5u as=0.5p ps=2.5u w=5u l=0.13u",
    "+ w=5u",
])
def test_garbled_lines_fail(line):
    with pytest.raises(NetlistError):
        merge_fingers(BANK.replace(".ends bank", line + "\n.ends bank"))


def test_file_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nR1 a b 1k\n.ends empty\n")
    with pytest.raises(SystemExit):
        main([str(source), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
