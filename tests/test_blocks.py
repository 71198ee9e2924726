import pytest

from conftest import CASES
from nerveband.blocks import device_blocks, noise_block, noise_groups
from nerveband.coupling import NetlistError

EXPECTED = {
    "x0": "dda", "x1": "dda", "x2": "dda", "x3": "dda",
    "x4": "servo", "x5": "servo",
    "x6": "divider", "x7": "divider", "x8": "divider", "x9": "divider",
    "x10": "bias", "x11": "bias", "x12": "bias", "x13": "bias",
}


@pytest.fixture(scope="module")
def text():
    return (CASES / "blocks_flat.spice").read_text()


def test_every_device_in_its_block(text):
    assert device_blocks(text) == EXPECTED


def test_unnamed_nets_carry_a_block_along_a_chain(text):
    # the middle segment of the three touches only unnamed nets
    assert device_blocks(text)["x2"] == "dda"


@pytest.mark.parametrize("line, message", [
    ("X20 xdda_o1 xservo_tail vss vss sg13_hv_nmos w=1u l=1u ad=1p pd=1u as=1p ps=1u", "inner nets of"),
    ("X20 out inp vss vss sg13_hv_nmos w=1u l=1u ad=1p pd=1u as=1p ps=1u", "no block"),
    ("X20 net_7_2 xservo_tail vss rppd w=1u l=1u", "inner nets of"),
    ("X20 vss", "no nets"),
])
def test_devices_that_fit_no_block_fail(text, line, message):
    with pytest.raises(NetlistError, match=message):
        device_blocks(text.replace(".ends channel", line + "\n.ends channel"))


def test_missing_subcircuit_fails(text):
    with pytest.raises(NetlistError, match="no devices"):
        device_blocks(text, "tile")


@pytest.mark.parametrize("name, block", [
    ("onoise_n.xch.xservo.xmsource.nsg13_hv_pmos", "servo"),
    ("onoise_r.xch.xfb.xr1.rppd", "divider"),
    ("onoise_n.xch.x4.nsg13_hv_pmos", "servo"),
    ("onoise_n.xch.x11.nr1", "bias"),
    ("onoise_n.xch.x99.nr1", None),
    ("onoise_r.xep.relectrode", None),
])
def test_noise_names(name, block):
    assert noise_block(name, EXPECTED) == block


def test_noise_groups_read_the_run_folder(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    totals = ["onoise_n.xch.x4.nsg13_hv_pmos", "onoise_n.xch.x0.nsg13_hv_pmos",
              "onoise_r.xep.relectrode", "onoise_rvcm"]
    assert noise_groups(totals, tmp_path) == {
        "servo": ["onoise_n.xch.x4.nsg13_hv_pmos"], "dda": ["onoise_n.xch.x0.nsg13_hv_pmos"],
        "electrodes": ["onoise_r.xep.relectrode"]}


def test_flat_names_without_cells_fail(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        noise_groups(["onoise_n.xch.x4.nsg13_hv_pmos"], tmp_path)


@pytest.mark.parametrize("line, block", [
    ("X30 out pd vcm vss sg13_hv_nmos w=2u l=1u ad=1p pd=1u as=1p ps=1u", "servo"),
    ("X30 vss fast vss vss sg13_hv_nmos w=4u l=4u ad=1p pd=1u as=1p ps=1u", "servo"),
    ("X30 xservo_pd_b pd vss vss sg13_hv_nmos w=1u l=1u ad=1p pd=1u as=1p ps=1u", "servo"),
    ("X30 vss pd vss vss sg13_hv_nmos w=4u l=4u ad=1p pd=1u as=1p ps=1u", "bias"),
    ("X30 iref pd xbias_iref_sw vdd sg13_hv_pmos w=2u l=1u ad=1p pd=1u as=1p ps=1u", "bias"),
])
def test_mode_devices_in_their_blocks(text, line, block):
    assert device_blocks(text.replace(".ends channel", line + "\n.ends channel"))["x30"] == block
