import dataclasses
import json
import math
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ring_monitor import candidates, sizing
from ring_monitor.candidates import CORNERS, POINTS, Job, Pair, SizingError, Verdict
from ring_monitor.sizing import Channel, Size

ROOT = Path(__file__).resolve().parent.parent
LIMIT_CURRENT = candidates.CURRENT_LIMIT_UA / candidates.CURRENT_EXTRACTION  # schematic sum at the limit

# Schematic sigma/mean at the 0.75 % limit, by hand: 0.75 * 0.44 / 0.64 and 0.75 * 0.390 / 0.384
LIMIT_SPREAD = {"ring_nmos": 0.515625, "ring_pmos": 0.76171875}

# Extracted over schematic frequency, by hand: 32.5014 / 45.30 and 12.2797 / 13.47
EXTRACTION = {"ring_nmos": 0.717470, "ring_pmos": 0.911633}
TYPICAL_POINTS = {"tt": "tt_27", "ss": "ss_27", "ff": "ff_27", "sf": "sf_27", "fs": "fs_27"}


# MADE-UP FIGURES
def channel(frequencies, idd_ua=5.0, ring=None):
    """Corner figures from one frequency and current for every corner, or from {corner: value} maps.

    Frequencies are schematic ones, or with ring given, the extracted ones that the estimate should read."""
    if not isinstance(frequencies, dict):
        frequencies = {corner: frequencies for corner in CORNERS}
    frequencies = {**{corner: frequencies.get("tt_27", 20.0) for corner in CORNERS}, **frequencies}
    if ring:
        frequencies = {corner: value / candidates.FREQUENCY_EXTRACTION[ring] for corner, value in frequencies.items()}
    if not isinstance(idd_ua, dict):
        idd_ua = {corner: idd_ua for corner in CORNERS}
    idd_ua = {**{corner: idd_ua.get("tt_27", 5.0) for corner in CORNERS}, **idd_ua}
    return {corner: {"freq_mhz": frequencies[corner], "idd_ua": idd_ua[corner], "header_ua": idd_ua[corner] - 1,
                     "vr_v": 0.8} for corner in CORNERS}


def nmos(frequencies, idd_ua=5.0):
    return channel(frequencies, idd_ua, "ring_nmos")


def pmos(frequencies, idd_ua=5.0):
    return channel(frequencies, idd_ua, "ring_pmos")


def judged(nmos, pmos):
    return {verdict.target: verdict for verdict in candidates.corner_verdicts(nmos, pmos)}


def skewed(nmos_fs, nmos_sf, pmos_fs, pmos_sf):
    """Extracted figures: the NMOS-weighted ring well above the other, both fast enough, at their skew corners."""
    return judged(nmos({"tt_27": 45.0, "fs_27": nmos_fs, "sf_27": nmos_sf}),
                  pmos({"tt_27": 20.0, "fs_27": pmos_fs, "sf_27": pmos_sf}))


def exactly(target, factor):
    """A float whose product with factor rounds to exactly target, from the floats around target / factor."""
    value = target / factor
    for _ in range(16):
        value = math.nextafter(value, -math.inf)
    for _ in range(33):
        if value * factor == target:
            return value
        value = math.nextafter(value, math.inf)
    raise AssertionError(f"no float times {factor!r} gives exactly {target!r}")


def estimated(ring, frequencies):
    """Corner figures whose frequencies after extraction are exactly the given ones."""
    ratio = candidates.FREQUENCY_EXTRACTION[ring]
    return channel({corner: exactly(value, ratio) for corner, value in frequencies.items()})


def output(freq="2.500000e+01", idd="1.000000e+01", header="5.000000e+00", vr="8.000000e-01", extra=""):
    return (f"probe               =  2.3e-07\n{extra}freq_mhz = {freq}\nidd_ua = {idd}\n"
            f"header_ua = {header}\nvr_v = {vr}\n")


# CURRENT
def test_current_just_inside_the_limit_passes():
    verdict = judged(channel(40.0, LIMIT_CURRENT * 0.6 * 0.9999), channel(20.0, LIMIT_CURRENT * 0.4))["current"]
    assert verdict.passed
    assert verdict.value == pytest.approx(16.0, rel=1e-3)


def test_current_just_past_the_limit_misses():
    verdict = judged(channel(40.0, LIMIT_CURRENT * 0.6 * 1.0001), channel(20.0, LIMIT_CURRENT * 0.4))["current"]
    assert not verdict.passed


def test_current_exactly_at_the_limit_passes():
    schematic = exactly(candidates.CURRENT_LIMIT_UA, candidates.CURRENT_EXTRACTION)
    verdict = judged(channel(40.0, schematic / 2), channel(20.0, schematic / 2))["current"]
    assert verdict.value == candidates.CURRENT_LIMIT_UA
    assert verdict.passed


def test_current_is_the_schematic_sum_at_tt_times_the_ratio():
    # 7.27 + 5.0 = 12.27 uA at tt_27 on the schematic, times 14.98 / 11.93 gives 15.4069 uA
    nmos = channel(40.0, {"tt_27": 7.27, "ss_27": 4.1, "ff_27": 12.6, "sf_27": 6.5, "fs_27": 8.2})
    pmos = channel(20.0, {"tt_27": 5.0, "ss_27": 3.2, "ff_27": 8.4, "sf_27": 5.6, "fs_27": 4.4})
    verdict = judged(nmos, pmos)["current"]
    assert verdict.value == pytest.approx(15.4069, abs=1e-4)
    assert verdict.note == "schematic sum 12.270 uA"


# FREQUENCY SEPARATION
def test_separation_just_inside_the_limit_passes():
    assert judged(nmos(50.0), pmos(39.99))["frequency separation"].passed


def test_separation_just_past_the_limit_misses():
    assert not judged(nmos(50.0), pmos(40.01))["frequency separation"].passed


def test_separation_exactly_at_the_limit_passes():
    # 45 and 36 MHz after extraction are 9 / 45 = 0.2 apart, which rounds to the limit itself
    verdict = judged(estimated("ring_nmos", {"tt_27": 45.0}), estimated("ring_pmos", {"tt_27": 36.0}))
    assert verdict["frequency separation"].value == candidates.FREQUENCY_SEPARATION
    assert verdict["frequency separation"].passed


def test_separation_is_judged_after_extraction():
    # The schematic figures are 50 % apart, but 50 * 0.717470 = 35.8735 and 25 * 0.911633 = 22.7908 are 36.47 % apart.
    verdict = judged(channel(50.0), channel(25.0))["frequency separation"]
    assert verdict.value == pytest.approx(1 - 22.7908 / 35.8735, abs=1e-5)


@pytest.mark.parametrize("close, far", [("sf_125", "ff_27"), ("ff_27", "sf_125"), ("ff_125", "ss_27")])
def test_separation_is_judged_at_the_closest_corner(close, far):
    slower = {corner: 30.0 for corner in CORNERS}
    slower[close], slower[far] = 41.0, 35.0
    verdict = judged(nmos(50.0), pmos(slower))["frequency separation"]
    assert verdict.value == pytest.approx(9 / 50)
    assert verdict.note == f"closest at {close}"
    assert not verdict.passed


def test_the_low_supply_crossing_has_no_separation_target():
    found = judged(nmos(50.0), pmos({"tt_27": 30.0, "ss_m40_1v08": 45.0}))
    assert found["frequency separation"].value == pytest.approx(0.4)
    assert found["frequency separation"].passed and found["same ring faster"].passed


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("usual, crossed", [(60.0, 40.0), (40.0, 60.0)])
def test_a_ring_faster_at_one_corner_only_crosses(corner, usual, crossed):
    faster = {other: usual for other in CORNERS}
    faster[corner] = crossed
    verdict = judged(nmos(faster), pmos(50.0))["same ring faster"]
    assert not verdict.passed
    assert verdict.note == "ratio_np crosses 1"


def test_a_crossing_at_sf_alone_is_the_only_miss():
    found = judged(nmos({"tt_27": 45.0, "fs_27": 50.0, "sf_27": 12.0, "ss_m40_1v08": 10.0}),
                   pmos({"tt_27": 20.0, "fs_27": 20.0, "sf_27": 20.0, "ss_m40_1v08": 5.0}))
    assert [target for target, verdict in found.items() if not verdict.passed] == ["same ring faster"]


@pytest.mark.parametrize("n, p, leader", [(50.0, 20.0, "ring_nmos"), (20.0, 50.0, "ring_pmos")])
def test_either_ring_may_lead_at_every_corner(n, p, leader):
    verdict = judged(nmos(n), pmos(p))["same ring faster"]
    assert verdict.passed
    assert verdict.note == f"{leader} at every corner"


# SLOWER RING
def test_the_estimate_against_a_hand_calculation():
    # 45.30 and 13.47 MHz on the schematic read 32.5014 and 12.2797 MHz after extraction, 1 - 12.2797 / 32.5014 apart
    found = judged(channel(45.30), channel(13.47))
    assert found["slower ring tt_27"].value == pytest.approx(12.2797, abs=1e-4)
    assert found["slower ring tt_27"].note == "ring_pmos, schematic 13.470 MHz"
    assert found["frequency separation"].value == pytest.approx(0.622179, abs=1e-6)


@pytest.mark.parametrize("corner, target", sorted(candidates.SLOWER_RING_MHZ.items()))
@pytest.mark.parametrize("slow, fast, ring", [(pmos, nmos, "ring_pmos"), (nmos, pmos, "ring_nmos")])
@pytest.mark.parametrize("scale, passed", [(0.9999, False), (1.0001, True)])
def test_the_slower_ring_either_side_of_its_target(corner, target, slow, fast, ring, scale, passed):
    slow_ring, fast_ring = slow({"tt_27": 30.0, corner: target * scale}), fast({"tt_27": 60.0, corner: target * 1.5})
    found = judged(*((fast_ring, slow_ring) if ring == "ring_pmos" else (slow_ring, fast_ring)))
    verdict = found[f"slower ring {corner}"]
    assert verdict.value == pytest.approx(target * scale, rel=1e-9)
    assert verdict.note.startswith(f"{ring}, schematic ")
    assert verdict.passed is passed


@pytest.mark.parametrize("corner, target", sorted(candidates.SLOWER_RING_MHZ.items()))
def test_the_slower_ring_exactly_at_its_target_passes(corner, target):
    # ring_nmos is the slower one here because no float times the ring_pmos ratio gives exactly 4 MHz
    slow = estimated("ring_nmos", {"tt_27": 30.0, corner: target})
    verdict = judged(slow, channel({"tt_27": 60.0, corner: 2 * target}))[f"slower ring {corner}"]
    assert verdict.value == target
    assert verdict.note.startswith("ring_nmos, schematic ")
    assert verdict.passed


def test_the_targets_are_those_of_the_design_review():
    assert candidates.SLOWER_RING_MHZ == {"tt_27": 18.0, "ss_m40_1v08": 4.0}
    crossing = candidates.POINT["ss_m40_1v08"]
    assert (crossing.process, crossing.temp, crossing.vdd) == ("ss", -40, 1.08)


@pytest.mark.parametrize("missing, other", [("ring_pmos", "ring_nmos"), ("ring_nmos", "ring_pmos")])
def test_a_ring_without_its_own_frequency_ratio_fails(monkeypatch, missing, other):
    monkeypatch.setattr(candidates, "FREQUENCY_EXTRACTION", {other: candidates.FREQUENCY_EXTRACTION[other]})
    with pytest.raises(SizingError, match=f"{missing} has no extraction ratio of its own"):
        candidates.corner_verdicts(channel(45.0), channel(20.0))


def test_the_hand_ratios_are_the_code_ones():
    for ring, ratio in EXTRACTION.items():
        assert candidates.FREQUENCY_EXTRACTION[ring] == pytest.approx(ratio, abs=1e-6)


# SKEW
def test_skew_separation_against_a_hand_calculation():
    # r_fs = 50 / 20 = 2.5 and r_sf = 40 / 25 = 1.6, so the separation is (2.5 - 1.6) / 2.5 = 0.36
    found = skewed(50.0, 40.0, 20.0, 25.0)
    assert found["skew separation"].value == pytest.approx(0.36)
    assert found["skew separation"].passed and found["skew sense"].passed


def test_skew_separation_just_inside_the_limit_passes():
    # r_fs / r_sf = 1.2501 gives 1 - 1 / 1.2501 = 0.20006
    verdict = skewed(50.0 * 1.2501, 50.0, 25.0, 25.0)["skew separation"]
    assert verdict.passed
    assert verdict.value == pytest.approx(0.20006, abs=1e-5)


def test_skew_separation_just_past_the_limit_misses():
    # r_fs / r_sf = 1.2499 gives 0.19994
    assert not skewed(50.0 * 1.2499, 50.0, 25.0, 25.0)["skew separation"].passed


def test_skew_separation_exactly_at_the_limit_passes():
    # r_fs = 75 / 10 = 7.5 and r_sf = 60 / 10 = 6, so the separation is 1.5 / 7.5 = 0.2
    found = judged(estimated("ring_nmos", {"tt_27": 45.0, "fs_27": 75.0, "sf_27": 60.0}),
                   estimated("ring_pmos", {"tt_27": 20.0, "fs_27": 10.0, "sf_27": 10.0}))
    assert found["skew separation"].value == candidates.SKEW_SEPARATION
    assert found["skew separation"].passed and found["skew sense"].passed


def test_equal_skew_ratios_miss_the_sense():
    verdict = skewed(50.0, 50.0, 25.0, 25.0)["skew sense"]
    assert not verdict.passed
    assert verdict.note == "r_fs not above r_sf"


def test_reversed_skew_keeps_its_separation_and_misses_the_sense():
    found = skewed(40.0, 50.0, 25.0, 20.0)
    assert found["skew separation"].value == pytest.approx(0.36)
    assert found["skew separation"].passed
    assert not found["skew sense"].passed


def test_a_missing_corner_fails():
    partial = channel(20.0)
    del partial["sf_27"]
    with pytest.raises(SizingError, match="ring_pmos has no figures at sf_27"):
        candidates.corner_verdicts(channel(45.0), partial)


# MISMATCH
def samples(mean, spread_pct):
    """Two samples whose sigma/mean is the given one: sigma of m(1 + e) and m(1 - e) is sqrt(2) m e."""
    step = spread_pct / 100 / math.sqrt(2)
    return [{"freq_mhz": mean * (1 + step)}, {"freq_mhz": mean * (1 - step)}]


def test_spread_against_a_hand_calculation():
    # mean 100, deviations of 1 and -1, sigma sqrt(2 / 1) = 1.4142, so 1.4142 %
    assert candidates.spread([99.0, 101.0]) == pytest.approx(1.41421, abs=1e-5)


@pytest.mark.parametrize("ring, schematic, extracted", [("ring_nmos", 0.44, 0.64), ("ring_pmos", 0.390, 0.384)])
def test_each_ring_has_its_own_extraction_uplift(ring, schematic, extracted):
    verdict = candidates.mismatch_verdict(ring, samples(20.0, schematic))
    assert verdict.value == pytest.approx(extracted, rel=1e-9)


@pytest.mark.parametrize("ring", ["ring_nmos", "ring_pmos"])
def test_mismatch_just_inside_the_limit_passes(ring):
    verdict = candidates.mismatch_verdict(ring, samples(20.0, LIMIT_SPREAD[ring] * 0.9999))
    assert verdict.passed
    assert verdict.value == pytest.approx(0.75, rel=1e-3)


@pytest.mark.parametrize("ring", ["ring_nmos", "ring_pmos"])
def test_mismatch_exactly_at_the_limit_passes(ring):
    # Samples at the limit read a hair either side of it after the uplift, depending on their mean, so means are
    # tried in turn until the verdict reads the limit itself.
    for step in range(1000):
        verdict = candidates.mismatch_verdict(ring, samples(20.0 + step / 64, LIMIT_SPREAD[ring]))
        if verdict.value == candidates.MISMATCH_LIMIT_PCT:
            break
    assert verdict.value == candidates.MISMATCH_LIMIT_PCT, "no mean gives exactly the limit"
    assert verdict.passed


@pytest.mark.parametrize("ring", ["ring_nmos", "ring_pmos"])
def test_mismatch_just_past_the_limit_misses(ring):
    assert not candidates.mismatch_verdict(ring, samples(20.0, LIMIT_SPREAD[ring] * 1.0001)).passed


@pytest.mark.parametrize("missing, other", [("ring_pmos", "ring_nmos"), ("ring_nmos", "ring_pmos")])
def test_a_ring_without_its_own_uplift_fails(monkeypatch, missing, other):
    monkeypatch.setattr(candidates, "MISMATCH_EXTRACTION", {other: candidates.MISMATCH_EXTRACTION[other]})
    with pytest.raises(SizingError, match=f"{missing} has no extraction uplift"):
        candidates.mismatch_verdict(missing, samples(20.0, 0.4))


def test_a_failed_sample_fails_the_mismatch():
    verdict = candidates.mismatch_verdict("ring_nmos", samples(45.0, 0.1) + [{"error": "no freq_mhz in the output"}])
    assert not verdict.passed
    assert verdict.value is None
    assert verdict.note == "1 of 3 samples failed"


def test_one_sample_gives_no_sigma():
    with pytest.raises(SizingError, match="too few"):
        candidates.spread([45.0])


def test_an_unknown_kind_of_limit_fails():
    with pytest.raises(SizingError, match="unknown kind"):
        Verdict("current", 10.0, 16.0, "below").passed


# RANKING
def pair(nmos, pmos, *margins):
    """A pair whose skew separations give the margins, positive when met."""
    return Pair(nmos, pmos, [Verdict("skew separation", 0.2 * (1 + margin), 0.2, "least") for margin in margins])


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_smallest_margin_ranks_first(order):
    narrow, wide = pair("N1", "P1", 0.05, 0.5), pair("N1", "P2", 0.1, 0.2)
    assert candidates.ranked([narrow, wide][::order]) == [wide, narrow]


@pytest.mark.parametrize("order", [1, -1])
def test_a_miss_ranks_after_every_pass(order):
    missing, meeting = pair("N1", "P1", -0.01, 0.9), pair("N1", "P2", 0.01, 0.01)
    assert candidates.ranked([missing, meeting][::order]) == [meeting, missing]


@pytest.mark.parametrize("order", [1, -1])
def test_a_pair_that_keeps_the_signed_off_table_ranks_first(order):
    changing, keeping = pair("N2", "P1", 0.5), pair("N1", "P2", 0.01)
    kept = {"N1", "P1", "P2"}
    assert candidates.ranked([changing, keeping][::order], kept) == [keeping, changing]


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_misses_rank_first(order):
    one, two = pair("N1", "P1", -0.5, 0.2), pair("N1", "P2", -0.01, -0.01)
    assert candidates.ranked([one, two][::order]) == [one, two]


# TABLES
@pytest.mark.parametrize("variable", ["RING_NMOS", "RING_PMOS"])
def test_table_text_rebuilds_the_table(variable):
    table = getattr(sizing, variable)
    text = candidates.table_text(variable, table)
    scope = {"Channel": Channel, "Size": Size}
    exec(text, scope)
    assert scope[variable] == table


@pytest.mark.parametrize("table", [sizing.RING_NMOS, sizing.RING_PMOS], ids=["ring_nmos", "ring_pmos"])
@pytest.mark.parametrize("change", [-10, -2, 2, 10])
def test_another_stage_count_keeps_the_tap_at_the_same_distance_from_the_end(table, change):
    assert candidates.variant(table, stages=table.stages + change).tap == table.tap + change


@pytest.mark.parametrize("key", [*candidates.NMOS_CANDIDATES, *candidates.PMOS_CANDIDATES])
def test_every_candidate_is_a_buildable_channel(key):
    table = {**candidates.NMOS_CANDIDATES, **candidates.PMOS_CANDIDATES}[key]
    assert table.stages % 2 == 1 and 25 <= table.stages <= 51
    assert sizing.devices(table)


def test_the_committed_tables_are_candidates():
    assert sizing.RING_NMOS in candidates.NMOS_CANDIDATES.values()
    assert sizing.RING_PMOS in candidates.PMOS_CANDIDATES.values()


# PRINTED FIGURES
def test_printed_figures_are_read():
    assert candidates.read_figures(output()) == {"freq_mhz": 25.0, "idd_ua": 10.0, "header_ua": 5.0, "vr_v": 0.8}


def test_a_small_positive_figure_is_read():
    assert candidates.read_figures(output(header="1.000000e-12"))["header_ua"] == 1e-12


def test_the_slow_corner_probe_may_fail():
    text = output(extra="Error: measure  probe  when(WHEN) : out of interval\n")
    assert candidates.read_figures(text)["freq_mhz"] == 25.0


@pytest.mark.parametrize("text, message", [
    ("", "no freq_mhz, idd_ua, header_ua, vr_v"),
    (output().replace("vr_v = 8.000000e-01\n", ""), "no vr_v"),
    (output(freq="2.5e+01x"), "freq_mhz is not a number"),
    (output(idd="nan"), "idd_ua is not a positive number"),
    (output(freq="0.000000e+00"), "freq_mhz is not a positive number"),
    (output(vr="-0.0"), "vr_v is not a positive number"),
    (output(header="-5.0e+00"), "header_ua is not a positive number"),
    (output() + "freq_mhz = 2.600000e+01\n", "freq_mhz is printed twice"),
    (output(extra="Error: measure  last  when(WHEN) : out of interval\n"), "ngspice reports"),
    (output(extra="doAnalyses: TRAN:  Timestep too small\n"), "ngspice reports"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(SizingError, match=message):
        candidates.read_figures(text)


# SEARCH WITH A STAND-IN SIMULATOR
def stand_in(spreads=None, failing=()):
    """A runner that gives made-up figures for each candidate and records every run.

    N2 and P2 draw less current than N1 and P1, so their pairs have the larger margins."""
    spreads = {"N1": 0.2, "N2": 0.2, "P1": 0.2, "P2": 0.2, **(spreads or {})}
    calls = []

    def run(job, environment, library):
        calls.append(job)
        if job.folder.name in failing:
            return {"error": "no freq_mhz in the output", "folder": str(job.folder)}
        key = job.folder.name.split("_")[0]
        nmos = job.cell == "ring_nmos"
        process = job.point.process
        frequency = (45.0 if nmos else 22.0) * {"tt": 1, "ss": 0.65, "ff": 1.45, "fs": 1.0, "sf": 1.0}[process]
        frequency *= {-40: 0.6, 27: 1.0, 125: 0.8}[job.point.temp]
        if process in ("fs", "sf"):
            frequency *= {("fs", True): 1.1, ("sf", True): 0.9, ("fs", False): 0.9, ("sf", False): 1.1}[process, nmos]
        if job.seed:
            frequency *= 1 + spreads[key] / 100 * (1 if job.seed % 2 else -1)
        current = (7.1 if nmos else 5.0) - 0.1 * int(key[1])
        current *= {"tt": 1, "ss": 0.6, "ff": 1.6, "fs": 1.1, "sf": 0.9}[process]
        return {"freq_mhz": frequency, "idd_ua": current, "header_ua": current - 1, "vr_v": 0.8}

    return run, calls


@pytest.fixture
def search(monkeypatch):
    def prepare(run, changed=False):
        """changed adds N2, a candidate that changes the signed-off ring_nmos table."""
        nmos = {"N1": sizing.RING_NMOS}
        if changed:
            nmos["N2"] = dataclasses.replace(sizing.RING_NMOS, stack=4)
        monkeypatch.setattr(candidates, "run", run)
        monkeypatch.setattr(candidates, "simulator", lambda folder: ({}, "cornerMOSlv.lib"))
        monkeypatch.setattr(candidates, "NMOS_CANDIDATES", nmos)
        monkeypatch.setattr(candidates, "PMOS_CANDIDATES", {
            "P1": dataclasses.replace(sizing.RING_PMOS, stack=3),
            "P2": dataclasses.replace(sizing.RING_PMOS, stack=4),
        })
    return prepare


def test_samples_are_drawn_for_the_best_pair_only(search, tmp_path, capsys):
    run, calls = stand_in()
    search(run)
    assert candidates.main(["first", "--runs", str(tmp_path), "--samples", "4"]) == 0
    printed = capsys.readouterr().out
    assert "chosen: N1 + P2, which meets every target" in printed
    assert "    stack=4,\n" in printed.split("RING_PMOS = Channel(")[1]
    sampled = sorted({job.folder.name.split("_mc_")[0] for job in calls if job.seed})
    assert sampled == ["N1_ring_nmos", "P2_ring_pmos"]
    assert len([job for job in calls if job.seed]) == 8


def test_every_mismatch_draw_runs_at_tt_27(search, tmp_path):
    run, calls = stand_in()
    search(run)
    assert candidates.main(["first", "--runs", str(tmp_path), "--samples", "4"]) == 0
    drawn = [job for job in calls if job.seed]
    assert drawn and {job.point.name for job in drawn} == {"tt_27"}
    text = candidates.deck(drawn[0], "cornerMOSlv.lib")
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n" in text and ".temp 27\n" in text


def test_a_ring_over_the_mismatch_limit_is_named_as_the_miss(search, tmp_path, capsys):
    run, calls = stand_in({"P1": LIMIT_SPREAD["ring_pmos"] * 1.02, "P2": LIMIT_SPREAD["ring_pmos"] * 1.01})
    search(run)
    assert candidates.main(["first", "--runs", str(tmp_path), "--samples", "4"]) == 2
    printed = capsys.readouterr().out
    assert "no pair meets every target; best: N1 + P2, which misses mismatch ring_pmos" in printed
    assert {job.folder.name.split("_mc_")[0] for job in calls if job.seed} == {"N1_ring_nmos", "P1_ring_pmos", "P2_ring_pmos"}


def pair_rows(printed):
    return {line.split()[0]: line for line in printed.splitlines() if line.startswith(("N1+", "N2+"))}


def test_the_search_keeps_the_signed_off_table(search, tmp_path, capsys):
    run, calls = stand_in()
    search(run, changed=True)
    assert candidates.main(["first", "--runs", str(tmp_path), "--samples", "4"]) == 0
    printed = capsys.readouterr().out
    assert "chosen: N1 + P2, which meets every target" in printed
    assert "the choice changes" not in printed
    rows = pair_rows(printed)
    assert sorted(rows) == ["N1+P1", "N1+P2", "N2+P1", "N2+P2"]
    assert all(rows[key].endswith("meets every target") for key in ("N1+P1", "N1+P2"))
    assert all(rows[key].endswith("meets every target, changes a signed-off table") for key in ("N2+P1", "N2+P2"))
    assert json.loads((tmp_path / "first" / "results.json").read_text())["chosen"] == ["N1", "P2"]


def test_a_choice_that_changes_the_signed_off_table_says_so(search, tmp_path, capsys):
    run, calls = stand_in({"N1": LIMIT_SPREAD["ring_nmos"] * 1.01})
    search(run, changed=True)
    assert candidates.main(["first", "--runs", str(tmp_path), "--samples", "4"]) == 0
    printed = capsys.readouterr().out
    assert "chosen: N2 + P2, which meets every target" in printed
    assert "the choice changes the signed-off ring_nmos table (N2)" in printed
    assert pair_rows(printed)["N2+P2"].endswith("meets every target, changes a signed-off table")


def test_the_run_records_its_own_command(search, tmp_path):
    run, calls = stand_in()
    search(run)
    argv = ["first", "--runs", str(tmp_path), "--samples", "4"]
    assert candidates.main(argv) == 0
    record = json.loads((tmp_path / "first" / "results.json").read_text())
    assert record["command"] == shlex.join(["python3", "-m", "ring_monitor.candidates", *argv])


def test_a_failed_corner_run_fails_the_search(search, tmp_path, capsys):
    run, calls = stand_in(failing={"P2_ring_pmos_sf_27"})
    search(run)
    assert candidates.main(["first", "--runs", str(tmp_path), "--samples", "4"]) == 1
    captured = capsys.readouterr()
    assert "sf_27        run failed: no freq_mhz" in captured.out
    assert "chosen: N1 + P1" in captured.out
    assert "run failed: no freq_mhz in the output" in captured.err


def test_an_existing_run_folder_is_kept(search, tmp_path, capsys):
    run, calls = stand_in()
    search(run)
    (tmp_path / "first").mkdir()
    (tmp_path / "first" / "kept.txt").write_text("earlier run\n")
    assert candidates.main(["first", "--runs", str(tmp_path)]) == 1
    assert "give --force" in capsys.readouterr().err
    assert (tmp_path / "first" / "kept.txt").exists()
    assert not calls


# COMMAND
def python(*words):
    return subprocess.run([sys.executable, *words], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_the_stage_tables_load_without_the_search():
    done = python("-c", "import sys, ring_monitor.sizing; print('ring_monitor.candidates' in sys.modules)")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "False"


def test_the_search_is_its_own_command():
    done = python("-m", "ring_monitor.candidates", "--help")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage: python3 -m ring_monitor.candidates ")


def test_make_size_runs_the_search():
    # Under make test the inner make prints its directory unless told not to.
    done = subprocess.run(["make", "--no-print-directory", "-n", "size", "PYTHON=python3", "SIZING=--force"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "python3 -m ring_monitor.candidates --jobs 3 --force"


# NGSPICE
# A stand-in cell with a 40 ns clock on OUT, 10 uA from VDD through 120 kohm, and a kit NMOS header into 100 kohm.
KNOWN_CELL = """.subckt known VDD VSS EN OUT
Vclock OUT VSS pulse(0 1.2 0 1n 1n 19n 40n)
Rload VDD VSS 120k
XMheader VDD VDD VR VSS sg13_lv_nmos w=1u l=0.5u ng=1
Rrail VR VSS 100k
.ends known
"""


@pytest.fixture
def simulator(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    return candidates.simulator(tmp_path)


def test_a_known_clock_and_load_are_read_back(tmp_path, simulator):
    result = candidates.run(Job("known", KNOWN_CELL, POINTS[0], None, tmp_path / "known"), *simulator)
    assert "error" not in result, result.get("error")
    assert result["freq_mhz"] == pytest.approx(25.0, rel=1e-4)
    assert result["idd_ua"] - result["header_ua"] == pytest.approx(10.0, rel=1e-3)
    assert result["header_ua"] == pytest.approx(result["vr_v"] / 100e3 * 1e6, rel=1e-3)


def test_a_cell_that_never_toggles_fails(tmp_path, simulator):
    still = KNOWN_CELL.replace("pulse(0 1.2 0 1n 1n 19n 40n)", "0")
    result = candidates.run(Job("known", still, POINTS[0], None, tmp_path / "still"), *simulator)
    assert "error" in result
    assert "freq_mhz" not in result


def test_a_candidate_without_its_own_uplift_is_refused_before_any_run(search, tmp_path, monkeypatch, capsys):
    run, calls = stand_in()
    search(run)
    monkeypatch.setattr(candidates, "MISMATCH_EXTRACTION", {"ring_nmos": 0.64 / 0.44})
    assert candidates.main(["first", "--runs", str(tmp_path)]) == 1
    assert "ring_pmos has no extraction uplift of its own" in capsys.readouterr().err
    assert not calls
    assert not (tmp_path / "first").exists()


# THE SLOW COLD LOW-SUPPLY POINT
CROSSING = candidates.POINT["ss_m40_1v08"]


def test_the_deck_takes_the_point_of_its_job(tmp_path):
    text = candidates.deck(candidates.new_job("P1", sizing.RING_PMOS, CROSSING, None, tmp_path), "models.lib")
    assert ".lib models.lib mos_ss\n" in text
    assert ".temp -40\n" in text
    assert ".param vdd=1.08 tsettle=450n tstop=2500n\n" in text


def test_a_slow_clock_at_the_crossing_is_read_back_on_its_own_supply(tmp_path, simulator):
    # A 620 ns clock: its fourth rise after 450 ns comes at 2480.5 ns, inside the 2500 ns window. The supply is
    # 1.08 V, so the 120 kohm load draws 9 uA.
    clock = KNOWN_CELL.replace("pulse(0 1.2 0 1n 1n 19n 40n)", "pulse(0 1.08 0 1n 1n 309n 620n)")
    result = candidates.run(Job("known", clock, CROSSING, None, tmp_path / "slow"), *simulator)
    assert "error" not in result, result.get("error")
    assert result["freq_mhz"] == pytest.approx(1 / 0.620, rel=1e-4)
    assert result["idd_ua"] - result["header_ua"] == pytest.approx(9.0, rel=1e-3)


def test_a_clock_just_too_slow_for_the_crossing_window_fails(tmp_path, simulator):
    # A 625 ns clock: the fourth rise after 450 ns would come at 2500.5 ns, past the window.
    clock = KNOWN_CELL.replace("pulse(0 1.2 0 1n 1n 19n 40n)", "pulse(0 1.08 0 1n 1n 311.5n 625n)")
    result = candidates.run(Job("known", clock, CROSSING, None, tmp_path / "slower"), *simulator)
    assert "error" in result
