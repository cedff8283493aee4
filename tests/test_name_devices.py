import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import name_devices  # noqa: E402

SCHEMATIC = """.subckt pair inp inn out vdd vss
xmin1 fold1 inp tail vss sg13_lv_nmos w=48u l=4u ng=2 ; input
xmin2 fold2 inn tail vss sg13_lv_nmos w=48u l=4u ng=2
xmps1 fold1 bias vdd vdd sg13_lv_pmos w=1u l=4u m=29
xmps2 fold2 bias vdd vdd sg13_lv_pmos w=1u l=4u m=29
xmd1 out bias vdd vdd sg13_lv_pmos w=1u l=4u
xmd2 out bias vdd vdd sg13_lv_pmos w=1u l=4u
.ends
"""

EXTRACTED = """* pair
.subckt pair inp inn out vdd vss
X0 tail inp fold1 vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=4u M=8
X1 fold2 inn tail vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=4u M=8
X2 fold1 bias vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u M=29
X3 vdd bias fold2 vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u M=29
X4 out bias vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u M=2
X5 vss vss vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.5n ps=3m w=1u l=8u M=8
C0 fold1 fold2 0.1f
.ends
"""


def lines_by_name(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xX"}


def test_unique_matches_take_the_schematic_name():
    text, named, total = name_devices.name_devices(SCHEMATIC, EXTRACTED)
    devices = lines_by_name(text)
    assert (named, total) == (4, 6)
    assert {"xmin1", "xmin2", "xmps1", "xmps2"} <= devices.keys()
    assert devices["xmin2"][1:5] == ["fold2", "inn", "tail", "vss"]


def test_a_reversed_device_is_turned_round_with_its_junctions():
    devices = lines_by_name(name_devices.name_devices(SCHEMATIC, EXTRACTED)[0])
    assert devices["xmin1"][1:5] == ["fold1", "inp", "tail", "vss"]
    assert "as=1.14p" in devices["xmin1"] and "ad=2.04p" in devices["xmin1"]
    assert "ps=6.38u" in devices["xmin1"] and "pd=12.68u" in devices["xmin1"]
    assert devices["xmps2"][1:5] == ["fold2", "bias", "vdd", "vdd"]


def test_ambiguous_and_shorted_devices_keep_their_names():
    text = name_devices.name_devices(SCHEMATIC, EXTRACTED)[0]
    devices = lines_by_name(text)
    assert "X4" in devices and "X5" in devices
    assert "C0 fold1 fold2 0.1f" in text


def test_a_netlist_without_devices_fails():
    with pytest.raises(name_devices.NamingError):
        name_devices.name_devices(SCHEMATIC, ".subckt pair a b\n.ends\n")
    with pytest.raises(name_devices.NamingError):
        name_devices.name_devices("* nothing\n", EXTRACTED)


def test_wiring_capacitors_come_out_in_one_order():
    capacitors = ["C0 fold1 fold2 0.1f", "C1 tail inp 0.25f", "C2 vdd out 1.5f"]
    shuffled = ["C0 vdd out 1.5f", "C1 fold2 fold1 0.1f", "C2 inp tail 0.25f"]
    first = EXTRACTED.replace("C0 fold1 fold2 0.1f", "\n".join(capacitors))
    second = EXTRACTED.replace("C0 fold1 fold2 0.1f", "\n".join(shuffled))
    text_first, _, _ = name_devices.name_devices(SCHEMATIC, first)
    text_second, _, _ = name_devices.name_devices(SCHEMATIC, second)
    assert text_first == text_second
    kept = [line for line in text_first.splitlines() if line.startswith("C")]
    assert kept == ["C0 fold1 fold2 0.1f", "C1 inp tail 0.25f", "C2 out vdd 1.5f"]
