import pytest

from nerveband.area import NetlistError, area_um2, read_subcircuits

CASE = "tests/cases/area_blocks.spice"


def test_area_of_two_levels():
    subcircuits = read_subcircuits([CASE])
    # 4 x 2 + 1 + 0.5 for the nmos, 1 x 100 for rppd, 10 x 5 for cap_cmim
    assert area_um2(subcircuits, "leaf") == pytest.approx(159.5)
    # two leaves and 10 x 1 + 3 + 3 for the pmos
    assert area_um2(subcircuits, "top") == pytest.approx(2 * 159.5 + 16)


def test_missing_size_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt leaf a b vss\nxm1 a b vss vss sg13_hv_nmos w=4u ng=2 as=1p ad=1p\n.ends\n")
    with pytest.raises(NetlistError, match="lacks 'l'"):
        area_um2(read_subcircuits([netlist]), "leaf")


def test_unknown_device_fails(tmp_path):
    netlist = tmp_path / "unknown.spice"
    netlist.write_text(".subckt leaf a b\nxq1 a b b nokit_npn\n.ends\n")
    with pytest.raises(NetlistError, match="nokit_npn"):
        area_um2(read_subcircuits([netlist]), "leaf")


def test_garbled_number_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt leaf a b\nxc1 a b cap_cmim w=10x l=5u\n.ends\n")
    with pytest.raises(NetlistError, match="10x"):
        area_um2(read_subcircuits([netlist]), "leaf")
