import pytest

from ring_monitor import skew

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def clean(ratio_fs="1.853959", ratio_sf="1.414131"):
    return [f"ratio_fs,fs_27,{ratio_fs},,layout", f"ratio_fs,sf_27,{ratio_sf},,layout",
            f"ratio_sf,fs_27,{ratio_fs},,layout", f"ratio_sf,sf_27,{ratio_sf},,layout", "freq_n,fs_27,34.28,MHz,layout"]


# GOALS
def test_goals_of_the_clean_run():
    """The sign-off run's ratios: (1.853959 - 1.414131) / 1.853959 = 0.23724 for both goals."""
    figures = skew.goals(1.853959, 1.414131)
    assert figures["skew_separation"] == pytest.approx(0.23724, abs=1e-5)
    assert figures["skew_sense"] == pytest.approx(0.23724, abs=1e-5)


@pytest.mark.parametrize("ratio_fs, ratio_sf", [(1.8, 1.4), (1.4, 1.8)])
def test_larger_ratio_divides_in_either_order(ratio_fs, ratio_sf):
    figures = skew.goals(ratio_fs, ratio_sf)
    assert figures["skew_separation"] == pytest.approx(0.4 / 1.8)
    assert figures["skew_sense"] == pytest.approx((ratio_fs - ratio_sf) / 1.8)


@pytest.mark.parametrize("ratio_sf, code", [(0.8999, 0), (0.9001, 1)], ids=["just_inside", "just_past"])
def test_limit_of_ten_percent(tmp_path, ratio_sf, code):
    """With ratio_fs 1.0 both goals are 1 - ratio_sf: 0.1001 holds and 0.0999 fails."""
    assert skew.main(["--values", str(values(tmp_path, clean("1.0", str(ratio_sf))))]) == code


def test_swapped_outputs_fail_sense_alone(tmp_path, capsys):
    assert skew.main(["--values", str(values(tmp_path, clean("0.539386", "0.707148")))]) == 1
    out = capsys.readouterr().out
    assert "fail: skew_sense" in out
    assert "fail: skew_separation" not in out
    assert "skew_separation = 0.237" in out


def test_equal_ratios_fail_both(tmp_path, capsys):
    assert skew.main(["--values", str(values(tmp_path, clean("1.0000035", "0.999997")))]) == 1
    out = capsys.readouterr().out
    assert "fail: skew_separation" in out and "fail: skew_sense" in out


def test_clean_run_passes(tmp_path, capsys):
    assert skew.main(["--values", str(values(tmp_path, clean()))]) == 0
    assert "fail" not in capsys.readouterr().out


# INPUTS
def test_each_ratio_comes_from_its_own_corner(tmp_path):
    """The bench prints ratio_np at both corners under both rows, so the row's own corner must be taken."""
    lines = ["ratio_fs,sf_27,1.1,,layout", "ratio_fs,fs_27,1.8,,layout", "ratio_sf,fs_27,1.8,,layout",
             "ratio_sf,sf_27,1.1,,layout"]
    assert skew.ratios(values(tmp_path, lines)) == (1.8, 1.1)


def test_missing_file_fails(tmp_path, capsys):
    assert skew.main(["--values", str(tmp_path / "absent.csv")]) == 2
    assert "can't read" in capsys.readouterr().err


@pytest.mark.parametrize("dropped", ["ratio_fs,fs_27", "ratio_sf,sf_27"])
def test_missing_ratio_fails(tmp_path, dropped):
    lines = [line for line in clean() if not line.startswith(dropped)]
    with pytest.raises(skew.SkewError, match="has no"):
        skew.ratios(values(tmp_path, lines))


@pytest.mark.parametrize("value", ["", "nan", "abc", "-1.8", "0"])
def test_garbled_ratio_fails(tmp_path, value):
    lines = clean()
    lines[0] = f"ratio_fs,fs_27,{value},,layout"
    with pytest.raises(skew.SkewError):
        skew.ratios(values(tmp_path, lines))


def test_repeated_ratio_fails(tmp_path):
    with pytest.raises(skew.SkewError, match="twice"):
        skew.ratios(values(tmp_path, clean() + ["ratio_fs,fs_27,1.7,,layout"]))


def test_file_without_columns_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("garbage\n1,2,3\n")
    with pytest.raises(skew.SkewError, match="has no"):
        skew.ratios(path)
