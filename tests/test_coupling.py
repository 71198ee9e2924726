import pytest

from conftest import CASES
from nerveband import coupling
from nerveband.coupling import NetlistError, read_extracted

# drain junction of X0: 0.85856e-3 F/m2 * 0.38 pm2 + 2.4557e-11 F/m * 2.76 um
NN_DRAIN_JUNCTION = 0.85856e-3 * 0.38e-12 + 2.4557e-11 * 2.76e-6


@pytest.fixture(scope="module")
def small():
    return read_extracted(CASES / "coupling_small.spice")


@pytest.mark.parametrize("first, second", [("nn", "vss"), ("vss", "nn")])
def test_sum_in_either_order(small, first, second):
    wiring, junction = small.between(first, second)
    assert wiring == pytest.approx(5.5e-15, rel=1e-9)
    assert junction == pytest.approx(NN_DRAIN_JUNCTION, rel=1e-9)
    assert junction == pytest.approx(0.394e-15, abs=0.001e-15)


@pytest.mark.parametrize("first, second, farads", [("nn", "vdd", 0.25e-15), ("out", "nn", 0.1e-15),
                                                   ("nn", "out", 0.1e-15), ("nn", "tap", 0.0)])
def test_single_capacitors(small, first, second, farads):
    assert small.between(first, second) == (pytest.approx(farads, abs=1e-21), 0.0)


@pytest.mark.parametrize("net, excluded, farads", [("tap", "out", 150e-15), ("out", "tap", 0.1e-15)])
def test_everything_but_one_net(small, net, excluded, farads):
    assert small.to_all_but(net, excluded) == (pytest.approx(farads, rel=1e-9), 0.0)


def test_mim_area(small):
    assert small.mim_um2 == pytest.approx(1000.0)


@pytest.mark.parametrize("line", [
    "C7 nn vss",
    "C7 nn vss 2x",
    "C7 nn vss 2f 3f",
    "X9 nn g vss vss sg13_hv_nmos w=1u l=1u as=1p ps=4u",
    "X9 nn g vss vss sg13_hv_pmos w=1u l=1u ad=1p pd=4u as=1q ps=4u",
    "K1 nn vss 1f",
    "+ 1f",
])
def test_garbled_line_fails(tmp_path, line):
    text = (CASES / "coupling_small.spice").read_text().replace(".ends tile", line + "\n.ends tile")
    if line.startswith("+"):
        text = line + "\n" + text
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(NetlistError):
        read_extracted(path)


def test_unknown_net_fails(small):
    with pytest.raises(NetlistError, match="no net 'np'"):
        small.between("nn", "np")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_extracted(tmp_path / "absent.spice")


def test_table_marks_a_budget_over(tmp_path, capsys):
    nets = {net for first, second, _ in coupling.BUDGETS for net in (first, second)}
    lines = [f"C{index} {net} spare 1f" for index, net in enumerate(sorted(nets))]
    lines += ["Cbig nn vss 16f", "Ctap tap spare 2p"]
    path = tmp_path / "tile.spice"
    path.write_text("\n".join(lines) + "\n")
    assert coupling.main(["coupling", str(path)]) == 0
    rows = {line[:22].strip(): line.split()[-1] for line in capsys.readouterr().out.splitlines()[1:-1]}
    assert rows["nn to vss"] == "over"
    assert rows["nn to vdd"] == "within"
    assert rows["tap to all but out"] == "over"


def test_main_fails_on_a_missing_net(tmp_path, capsys):
    path = tmp_path / "tile.spice"
    path.write_text("C0 nn vss 1f\n")
    assert coupling.main(["coupling", str(path)]) == 2
    assert "no net" in capsys.readouterr().err


@pytest.fixture(scope="module")
def rails():
    return {name: (wiring, junction, parts)
            for name, wiring, junction, _, parts in coupling.sums(read_extracted(CASES / "coupling_sums.spice"))}


# nsink's 56 fF to all but vss and psense's 70 fF to all but vdd each count at a fourteenth
def test_sum_to_vss(rails):
    wiring, junction, parts = rails["sum nn to vss"]
    assert wiring == pytest.approx(11e-15, rel=1e-9)
    assert junction == pytest.approx(NN_DRAIN_JUNCTION, rel=1e-9)
    assert [(name, pytest.approx(farads, rel=1e-9)) for name, farads, _ in parts] == [
        ("nn to vss", 4e-15), ("nn to xdda_o1", 3e-15), ("xservo_nsink to all but vss / 14", 4e-15)]


def test_sum_to_vdd(rails):
    wiring, junction, parts = rails["sum nn to vdd"]
    assert wiring == pytest.approx(6.5e-15, rel=1e-9)
    assert junction == 0.0
    assert [(name, pytest.approx(farads, rel=1e-9)) for name, farads, _ in parts] == [
        ("nn to vdd", 1.5e-15), ("xservo_psense to all but vdd / 14", 5e-15)]


def test_sums_and_servo_rows_printed(capsys):
    assert coupling.main(["coupling", str(CASES / "coupling_sums.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    verdicts = {line[:38].strip(): line.split()[-1] for line in lines[1:-1] if not line.startswith("+")}
    assert verdicts["sum nn to vss"] == "over"
    assert verdicts["sum nn to vdd"] == "within"
    assert verdicts["xservo_psense to vss"] == "over"
    assert verdicts["xservo_nsink to vdd"] == "over"
    assert verdicts["xservo_psense to vcm"] == "over"
    parts = [line[:38].strip() for line in lines if line.startswith("+")]
    assert parts == ["+ nn to vss", "+ nn to xdda_o1", "+ xservo_nsink to all but vss / 14",
                     "+ nn to vdd", "+ xservo_psense to all but vdd / 14"]


def test_sum_fails_on_a_missing_net(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text((CASES / "coupling_sums.spice").read_text().replace("C1 xdda_o1 nn 3f\n", ""))
    with pytest.raises(NetlistError, match="no net 'xdda_o1'"):
        coupling.sums(read_extracted(path))
