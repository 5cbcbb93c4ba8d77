import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ring_monitor import sizing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import gen_schematic  # noqa: E402


def netlist_devices(text):
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            params = dict(word.split("=", 1) for word in words[6:])
            devices[words[0]] = (tuple(words[1:5]), words[5], params)
    return devices


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_committed_schematic_is_current(name):
    committed = (ROOT / "xschem" / f"{name}.sch").read_text()
    assert committed == gen_schematic.schematic(sizing.CHANNELS[name]), "run make schematics"


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_xschem_netlist_matches_stage_table(name, tmp_path):
    assert shutil.which("xschem"), "xschem is needed"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    (Path(os.environ.get("HOME", tmp_path)) / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(tmp_path), "-N", f"{name}.spice", f"{name}.sch"],
                   cwd=ROOT / "xschem", check=True, capture_output=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    text = (tmp_path / f"{name}.spice").read_text()
    channel = sizing.CHANNELS[name]
    assert f".subckt {name} {' '.join(channel.ports)}" in text
    expected = netlist_devices(sizing.spice(channel))
    found = netlist_devices(text)
    assert found.keys() == expected.keys()
    for device, (nets, model, params) in expected.items():
        assert found[device][0] == nets and found[device][1] == model
        for key in ("w", "l", "ng"):
            assert found[device][2][key] == params[key], (device, key)


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_ring_end_dummies_are_tied_to_their_rails(name):
    channel = sizing.CHANNELS[name]
    dummies = [device for device in sizing.devices(channel) if device.group == "dummy"]
    finger_n = sizing.Size(channel.ring_n.w / channel.ring_n.ng, channel.ring_n.l)
    finger_p = sizing.Size(channel.ring_p.w / channel.ring_p.ng, channel.ring_p.l)
    assert sorted((device.model, device.nets, device.size) for device in dummies) == [
        ("sg13_lv_nmos", ("VSS",) * 4, finger_n),
        ("sg13_lv_nmos", ("VSS",) * 4, finger_n),
        ("sg13_lv_pmos", ("VR",) * 4, finger_p),
        ("sg13_lv_pmos", ("VR",) * 4, finger_p),
    ]


def test_end_dummies_of_a_two_finger_pull_down_have_one_finger():
    table = dataclasses.replace(sizing.RING_PMOS, ring_n=sizing.Size(1.2, 0.13, 2))
    dummies = [device for device in sizing.devices(table) if device.group == "dummy" and device.model == "sg13_lv_nmos"]
    assert [device.size for device in dummies] == [sizing.Size(0.6, 0.13)] * 2
