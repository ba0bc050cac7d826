import numpy as np
import pytest

from stolvo import lane


NETLIST = """* cells
.subckt keep a b
R1 a b 1
.ends keep
.subckt slicer ck inp ref q qb vdd vss
Nm1 q ck vss vss nmos_lvt l=20n nfin=2
.ends slicer
.subckt other x
.ends other
"""


def test_remove_subcircuits_drops_only_the_named_ones():
    text = lane.remove_subcircuits(NETLIST, ("slicer",))
    assert ".subckt keep" in text and ".subckt other" in text
    assert "slicer" not in text and "Nm1" not in text


def test_remove_subcircuits_refuses_an_open_subcircuit():
    with pytest.raises(RuntimeError):
        lane.remove_subcircuits(".subckt slicer a\nR1 a 0 1\n", ("slicer",))


def test_byte_pwl_launches_each_bit_after_its_edge():
    edges_s = np.array([1e-9, 1.5e-9, 2e-9])
    values = np.array([0x01, 0x80, 0x00])
    sources = lane.byte_pwl(edges_s, values, 100e-12, 0.7, edge_s=10e-12)
    bit0 = [float(token) for token in sources[0].split()]
    bit7 = [float(token) for token in sources[7].split()]
    # bit 0 rises 100 ps after the first edge and falls 100 ps after the second
    assert bit0[2:6] == pytest.approx([1.1e-9, 0.0, 1.11e-9, 0.7])
    assert bit0[6:10] == pytest.approx([1.6e-9, 0.7, 1.61e-9, 0.0])
    # bit 7 rises with the second byte only
    assert bit7[2:6] == pytest.approx([1.6e-9, 0.0, 1.61e-9, 0.7])
    assert sources[3] == "0.00000e+00 0.0000"


def test_read_words_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "received_words.txt"
    path.write_text("1000 4201\n2000 zz\n")
    with pytest.raises(SystemExit):
        lane.read_words(path, 0.0)


def test_read_words_skips_words_before_the_settling_time(tmp_path):
    path = tmp_path / "received_words.txt"
    path.write_text("1000 0000\n7000 4201\n8000 390c\n")
    times_s, words = lane.read_words(path, 6.5e-9)
    assert list(words) == [0x4201, 0x390C]
    assert times_s[0] == pytest.approx(7e-9)


def test_read_words_needs_its_file(tmp_path):
    with pytest.raises(SystemExit):
        lane.read_words(tmp_path / "missing.txt", 0.0)


def test_trim_ties_form_a_thermometer_code():
    lines = lane.trim_ties(3, "vdd_bench")
    assert len(lines) == 80
    assert all("TIEHI" in line for line in lines[:3])
    assert all("TIELO" in line for line in lines[3:])


def test_code_ties_put_bit_zero_first():
    lines = lane.code_ties("ref_a", 0b000101, 6, "vdd_bench")
    assert ["TIEHI" in line for line in lines] == [True, False, True, False, False, False]


def test_pwl_bits_holds_each_bit_for_one_ui():
    text = lane.pwl_bits([1, 1, 0], 62.5e-12, 0.7, 10e-12, 0.0)
    points = [float(token) for token in text.split()]
    # rise at 0, held for two UI, fall at the start of the third
    assert points == pytest.approx([0.0, 0.0, 10e-12, 0.7, 125e-12, 0.7, 135e-12, 0.0])
