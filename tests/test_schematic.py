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


def xschem_netlist(name, folder):
    """The netlist that xschem writes of a committed schematic, as the Makefile writes it."""
    assert shutil.which("xschem"), "xschem is needed"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    (Path(os.environ.get("HOME", folder)) / ".xschem").mkdir(exist_ok=True)
    # a hung xschem fails the test instead of blocking CI
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1; set undo_type memory",
                             "-o", str(folder), "-N", f"{name}.spice", f"{name}.sch"],
                            cwd=ROOT / "xschem", capture_output=True, text=True, timeout=600, env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / f"{name}.spice").read_text()


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_committed_schematic_is_current(name):
    committed = (ROOT / "xschem" / f"{name}.sch").read_text()
    assert committed == gen_schematic.schematic(sizing.CHANNELS[name]), "run make schematics"


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_xschem_netlist_matches_stage_table(name, tmp_path):
    text = xschem_netlist(name, tmp_path)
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


# THE MONITOR
def subcircuit(text, name):
    """The port list and the instances (name, subcircuit) of one .subckt of a netlist."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    assert len(start) == 1, f"{len(start)} subcircuits {name}"
    ports = lines[start[0]].split()[2:]
    instances = []
    for line in lines[start[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return ports, instances
        if words and words[0][0].lower() == "x":
            instances.append((words[0], words[-1]))
    raise AssertionError(f"no .ends after .subckt {name}")


def test_committed_monitor_schematic_is_current():
    assert (ROOT / "xschem" / f"{sizing.MONITOR}.sch").read_text() == gen_schematic.monitor(), "run make schematics"


def test_monitor_netlist_holds_one_of_each_channel_and_the_six_ports(tmp_path):
    text = xschem_netlist(sizing.MONITOR, tmp_path)
    ports, instances = subcircuit(text, sizing.MONITOR)
    assert ports == ["VDD", "VSS", "EN_N", "EN_P", "OUT_N", "OUT_P"]  # the port table of the plan, in its order
    assert sorted(cell for _, cell in instances) == ["ring_nmos", "ring_pmos"]
    for channel in ("ring_nmos", "ring_pmos"):
        assert subcircuit(text, channel)[0] == ["VDD", "VSS", "EN", "OUT"]


def test_netlist_reader_refuses_a_subcircuit_without_end():
    with pytest.raises(AssertionError, match="no .ends"):
        subcircuit(".subckt ring_monitor VDD VSS\nxn VDD VSS ring_nmos\n", "ring_monitor")


# CLEARED RELEASE
# A switch-level reading of the static gates: a net is high where on PMOS reach VDD from it, low where on NMOS reach
# VSS, and None where neither or both do.
def level(devices, net, values):
    def reaches(model, rail, on):
        seen, front = {net}, [net]
        while front:
            node = front.pop()
            for device in devices:
                if device.model != model or values.get(device.gate) != on or node not in (device.drain, device.source):
                    continue
                other = device.source if node == device.drain else device.drain
                if other == rail:
                    return True
                if other not in seen:
                    seen.add(other)
                    front.append(other)
        return False
    high, low = reaches("sg13_lv_pmos", "VDD", 0), reaches("sg13_lv_nmos", "VSS", 1)
    return None if high == low else int(high)


def test_forced_close_waits_for_en_low():
    devices = sizing.devices(sizing.RING_NMOS)
    table = {(req, d): level(devices, "idleb", {"reqb": 1 - req, "db": 1 - d}) for req in (0, 1) for d in (0, 1)}
    assert table == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}
    runb = {force: level(devices, "runb", {"clrb": 1, "run": 1, "idleb": force}) for force in (0, 1)}
    assert runb == {0: 1, 1: 0}


@pytest.mark.parametrize("reqb, runb, cleared", [(1, 1, True), (0, 1, False), (1, 0, False), (0, 0, False)])
def test_release_chain_is_cleared_only_once_run_has_closed_with_en_low(reqb, runb, cleared):
    devices = sizing.devices(sizing.RING_NMOS)
    hg = level(devices, "hg", {"reqb": reqb, "runb": runb})
    hgb = level(devices, "hgb", {"hg": hg})
    assert (hg, hgb) == ((0, 1) if cleared else (1, 0))
    resets = [device for device in devices if device.name.endswith("_clear")]
    assert sorted(device.drain for device in resets) == [f"dl{index}" for index in range(sizing.RING_NMOS.delay_stages)]
    for device in resets:
        # In standby (req low) the chain's inverters alone set dl0 high, dl1 low and so on.
        standby = 1 - int(device.drain[2:]) % 2
        pulled = level([device], device.drain, {"hg": hg, "hgb": hgb})
        assert pulled == (standby if cleared else None), device.name


@pytest.mark.parametrize("name, force", [("ring_nmos", "d"), ("ring_pmos", "dlate")])
def test_a_channel_without_cleared_release_keeps_its_own_forced_close(name, force):
    table = dataclasses.replace(sizing.CHANNELS[name], clear_release=False)
    devices = sizing.devices(table)
    assert not [device for device in devices if device.name.endswith("_clear") or device.name.startswith(("idle", "hgi"))]
    close = [device.gate for device in devices if device.name == "lqb_nc"]
    assert close == [force]
