import pytest

from shelter.symmetry import (NetlistError, asymmetries, main, mirror, read_capacitors,
                              symmetrized)

NETLIST = """\
.subckt integ1 x1p x1n vgp vgn vss
X0 vgn x1p sky130_fd_pr__cap_mim_m3_1 l=8.4 w=8.4
Cw0 vgp x1p 4.8e-15
Cw1 vgn x1n 0.2e-15
Cw2 vss x1p 80f
Cw3 vss x1n 50f
Cw4 x1n x1p 3e-15
Cw5 vss xota_xamp_topp 1e-15
.ends integ1
"""


def test_mirror_swaps_whole_words_only():
    assert mirror("x1p") == "x1n"
    assert mirror("vgn") == "vgp"
    assert mirror("xota_xcmfb_rpa") == "xota_xcmfb_rna"
    assert mirror("xota_xamp_clampp_gate") == "xota_xamp_clampn_gate"
    assert mirror("vbp") == "vbp"
    assert mirror("p1b") == "p1b"


def test_capacitors_read_with_and_without_suffix():
    capacitors = read_capacitors(NETLIST)
    assert capacitors[("vss", "x1p")] == pytest.approx(80e-15)
    assert capacitors[("vgp", "x1p")] == pytest.approx(4.8e-15)
    assert len(capacitors) == 6


def test_largest_difference_comes_first_in_either_order():
    rows = asymmetries(read_capacitors(NETLIST))
    assert rows[0][0] == ("vss", "x1n") or rows[0][0] == ("vss", "x1p")
    assert sorted([rows[0][1], rows[0][3]]) == pytest.approx([50e-15, 80e-15])
    swapped = NETLIST.replace("80f", "TMP").replace("50f", "80f").replace("TMP", "50f")
    rows = asymmetries(read_capacitors(swapped))
    assert abs(rows[0][1] - rows[0][3]) == pytest.approx(30e-15)


def test_self_mirror_left_out_and_missing_partner_is_zero():
    rows = asymmetries(read_capacitors(NETLIST))
    pairs = [row[0] for row in rows] + [row[2] for row in rows]
    assert ("x1n", "x1p") not in pairs
    missing = [row for row in rows if "xota_xamp_topn" in row[2]]
    assert missing and missing[0][3] == 0.0


def test_symmetrized_netlist_has_mirrored_means():
    capacitors = read_capacitors(symmetrized(NETLIST))
    assert capacitors[("vss", "x1p")] == pytest.approx(65e-15)
    assert capacitors[("vss", "x1n")] == pytest.approx(65e-15)
    assert capacitors[("vgp", "x1p")] == pytest.approx(2.5e-15)
    assert capacitors[("vss", "xota_xamp_topn")] == pytest.approx(0.5e-15)
    assert asymmetries(capacitors)[0][1] == pytest.approx(asymmetries(capacitors)[0][3])


def test_garbled_or_empty_netlist_fails(tmp_path, capsys):
    with pytest.raises(NetlistError):
        read_capacitors(NETLIST.replace("80f", "eighty"))
    with pytest.raises(NetlistError):
        read_capacitors(".subckt empty a\n.ends\n")
    assert main([str(tmp_path / "missing.spice")]) == 1
    assert "shelter.symmetry" in capsys.readouterr().err
