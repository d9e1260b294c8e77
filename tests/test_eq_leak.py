"""The bench eq_leak reads the channel current of every device between the CDAC's top plates."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def plate_devices(netlist_text):
    """Names of the MOS devices of the cdac subcircuit whose drain and source are TOPP and TOPN."""
    start = netlist_text.lower().index(".subckt cdac")
    body = netlist_text[start:netlist_text.lower().index(".ends", start)]
    found = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and re.search(r"\bsg13_lv_[np]mos\b", line):
            if {fields[1].lower(), fields[3].lower()} == {"topp", "topn"}:
                found.append(fields[0].lower())
    return found


def bench_devices(deck_text):
    """Devices whose channel current (@n.xdac.NAME.nsg13_lv_nmos[ids]) the deck integrates."""
    integrated = re.findall(r"^meas tran \w+ integ @n\.xdac\.(\w+)\.nsg13_lv_(?:n|p)mos\[ids\]", deck_text, re.M)
    return [name.lower() for name in integrated]


def test_every_plate_device_is_read_by_the_bench():
    devices = plate_devices((ROOT / "spice" / "cdac.spice").read_text())
    assert devices, "no equalizer between the top plates"
    assert sorted(bench_devices((ROOT / "benches" / "eq_leak.sp").read_text())) == sorted(devices)


def test_a_second_device_between_the_plates_is_seen():
    text = ".subckt cdac topp topn eq vss\nxeqn topp eqp topn vss sg13_lv_nmos w=1u\n" \
           "xeqp topp eqb topn vdd sg13_lv_pmos w=1u\n.ends cdac\n"
    assert plate_devices(text) == ["xeqn", "xeqp"]
    deck = "meas tran q integ @n.xdac.xeqn.nsg13_lv_nmos[ids] from=1 to=2\n"
    assert bench_devices(deck) != plate_devices(text)


@pytest.mark.parametrize("text", [".subckt cdac topp topn\nxc1 topp b cap_cmim w=2.5u l=2.5u\n.ends cdac\n",
                                  ".subckt cdac topp topn\nxeqn topp eqp vss vss sg13_lv_nmos w=1u\n.ends cdac\n"])
def test_no_device_between_the_plates_is_found_as_none(text):
    assert plate_devices(text) == []
