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
def level(devices, net, values, high="VDD"):
    """1 or 0 where only a PMOS path to high (gates at 0) or only an NMOS path to VSS (gates at 1) is on, else None."""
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
    up, down = reaches("sg13_lv_pmos", high, 0), reaches("sg13_lv_nmos", "VSS", 1)
    return None if up == down else int(up)


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_run_is_forced_closed_by_a_low_d_or_a_high_fe(name):
    devices = sizing.devices(sizing.CHANNELS[name])
    runb = {(d, feb): level(devices, "runb", {"clrb": 1, "run": 1, "d": d, "feb": feb}) for d in (0, 1) for feb in (0, 1)}
    assert runb == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    fe = {req: level(devices, "fe", {"req": req}) for req in (0, 1)}
    assert fe == {0: 1, 1: 0}
    assert level(devices, "feb", {"fe": 1}) == 0


@pytest.mark.parametrize("req, fl, runb, live", [
    (0, 0, 0, 1), (0, 1, 0, 1), (1, 0, 0, 1), (1, 1, 0, 1),  # the ring runs
    (0, 0, 1, 0), (0, 1, 1, 0), (1, 0, 1, 0),  # stopped, or EN back before fl has risen
    (1, 1, 1, 1),
])
@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_release_chain_starts_once_en_is_back_and_fl_has_risen(req, fl, runb, live, name):
    devices = sizing.devices(sizing.CHANNELS[name])
    rdyb = level(devices, "rdyb", {"req": req, "fl": fl})
    assert level(devices, "live", {"runb": runb, "rdyb": rdyb}) == live


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_bleeder_is_off_while_the_ring_runs_and_while_it_clears(name):
    bleeder = [device for device in sizing.devices(sizing.CHANNELS[name]) if device.group == "bleeder"]
    assert [(device.drain, device.gate, device.source) for device in bleeder] == [("VR", "fl", "VSS")]


@pytest.mark.parametrize("values, fq", [
    ({"runb": 0, "VR": 1, "fl": 1}, 1),  # flush_g is off while the ring runs, so the snap can't fight the precharge
    ({"runb": 0, "VR": 1, "fl": 0}, 1),
    ({"runb": 1, "VR": 1, "fl": 0}, 0),
    ({"runb": 1, "VR": 0, "fl": 1}, 0),
    ({"runb": 1, "VR": 0, "fl": 0}, None),  # left to the loop through the header, which turns on and discharges fq
])
def test_flush_tracker_is_held_high_while_the_ring_runs_and_discharged_after_a_stop(values, fq):
    devices = sizing.devices(sizing.RING_NMOS)
    assert level(devices, "fq", values) == fq
    replica = [device for device in devices if device.name.startswith("flush_r")]
    assert [(device.gate, device.size) for device in replica] == [("VR", sizing.RING_NMOS.ring_n)] * sizing.RING_NMOS.stack


@pytest.mark.parametrize("values, fq, to_vr", [
    ({"run": 1, "fl": 0, "flb": 1}, 0, 0),  # held low while the ring runs; flush_g keeps the replica away
    ({"run": 1, "fl": 1, "flb": 0}, 0, 0),  # flush_g is off while the ring runs, so the snap can't fight the hold
    ({"run": 0, "fl": 0, "flb": 1}, None, 1),  # after a stop only the replica drives fq, up to VR
    ({"run": 0, "fl": 1, "flb": 0}, 1, None),  # flushed: the replica is off and the snap holds fq at VDD
])
def test_pmos_flush_tracker_is_held_low_while_the_ring_runs_and_charged_from_vr_after_a_stop(values, fq, to_vr):
    devices = sizing.devices(sizing.RING_PMOS)
    assert level(devices, "fq", values) == fq
    assert level(devices, "fq", values, high="VR") == to_vr
    replica = [device for device in devices if device.name.startswith("flush_r")]
    assert [(device.model, device.gate, device.bulk, device.size) for device in replica] == \
        [("sg13_lv_pmos", "fl", "VDD", sizing.RING_PMOS.ring_p)] * sizing.RING_PMOS.stack
    assert {fq: level(devices, "fl", {"flb": level(devices, "flb", {"fq": fq})}) for fq in (0, 1)} == {0: 0, 1: 1}


@pytest.mark.parametrize("live, cleared", [(0, True), (1, False)])
@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_release_chain_is_cleared_while_live_is_low(live, cleared, name):
    devices = sizing.devices(sizing.CHANNELS[name])
    idle = level(devices, "idle", {"live": live})
    assert idle == 1 - live
    first = [device.gate for device in devices if device.name in ("dly0_n", "dly0_p")]
    assert first == ["live", "live"]
    resets = [device for device in devices if device.name.endswith("_clear")]
    assert sorted(device.drain for device in resets) == [f"dl{index}" for index in range(sizing.CHANNELS[name].delay_stages)]
    for device in resets:
        # With live low the chain's inverters alone set dl0 high, dl1 low and so on.
        standby = 1 - int(device.drain[2:]) % 2
        pulled = level([device], device.drain, {"live": live, "idle": idle})
        assert pulled == (standby if cleared else None), device.name


@pytest.mark.parametrize("reqb, fl, on", [(1, 1, 0), (1, 0, 1), (0, 1, 1), (0, 0, 1)])
@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_header_stays_on_after_a_stop_until_fl_has_risen(reqb, fl, on, name):
    devices = sizing.devices(sizing.CHANNELS[name])
    assert level(devices, "hg", {"reqb": reqb, "fl": fl}) == on


@pytest.mark.parametrize("name", sorted(sizing.CHANNELS))
def test_a_channel_without_cleared_release_is_forced_closed_by_d(name):
    table = dataclasses.replace(sizing.CHANNELS[name], clear_release=False, idle_delay=None, idle_load=None,
                                flush_load=None)
    devices = sizing.devices(table)
    assert not [device for device in devices if device.name.endswith("_clear") or device.name.startswith(("liv", "flush", "wait"))]
    close = [device.gate for device in devices if device.name == "lqb_nc"]
    assert close == ["d"]


@pytest.mark.parametrize("changes", [{"clear_release": False}, {"idle_delay": None}, {"flush_load": None}])
def test_cleared_release_idle_timer_and_flush_tracker_come_together(changes):
    table = dataclasses.replace(sizing.RING_NMOS, **changes)
    with pytest.raises(ValueError, match="the cleared release, the idle timer and the flush tracker come together"):
        sizing.devices(table)
