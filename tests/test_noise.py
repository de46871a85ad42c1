"""The noise measure: the spread of one entry's searched value under small changes to the transient."""

import json
import shutil
import subprocess

import pytest

from ugrol import UgrolError, cells, characterise, method, ngspice, noise, search
from ugrol.kit import Corner, Kit

ROOT = method.ROOT


@pytest.mark.parametrize("order", [1, -1])
def test_a_spread_just_under_the_tolerance_passes(order):
    values = dict(list({"as set": -8519.46, "stop one step later": -8519.06 - 1e-6}.items())[::order])
    got = noise.judge(values, 0.4)
    assert got["ok"] and got["spread_ps"] == pytest.approx(0.4 - 1e-6, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_a_spread_just_over_the_tolerance_fails(order):
    values = dict(list({"as set": -8519.46, "largest step +1 %": -8519.06 + 1e-6, "largest step -1 %": -8519.3}.items())[::order])
    got = noise.judge(values, 0.4)
    assert not got["ok"] and got["spread_ps"] == pytest.approx(0.4 + 1e-6, abs=1e-9)


def test_the_spread_is_greatest_less_least_whatever_the_order():
    assert noise.spread([17654.8, 17654.4, 17655.1, 17654.7]) == pytest.approx(0.7, abs=1e-9)
    assert noise.spread([17655.1, 17654.7, 17654.8, 17654.4]) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, None], [1.0, "2.0"]])
def test_a_missing_or_garbled_value_fails(values):
    with pytest.raises(UgrolError):
        noise.spread(values)


@pytest.mark.parametrize("tol", [0.0, -0.4, float("nan"), None])
def test_a_garbled_tolerance_fails(tol):
    with pytest.raises(UgrolError):
        noise.judge({"as set": 1.0, "stop one step later": 1.1}, tol)


def test_the_variants_change_one_setting_each():
    base = {"reltol": 1e-5, "trtol": 0.15, "tmax_share": 1.0, "trail": 1}
    found = dict(noise.variants(base))
    assert list(found) == ["as set", "largest step -1 %", "largest step +1 %", "stop one step later"]
    assert found["as set"] == base
    assert found["largest step -1 %"] == base | {"tmax_share": pytest.approx(0.99)}
    assert found["largest step +1 %"] == base | {"tmax_share": pytest.approx(1.01)}
    assert found["stop one step later"] == base | {"trail": 2}


def test_deck_settings_refuse_an_unknown_or_garbled_override():
    assert method.deck_settings(0.70, {"reltol": 1e-6})["reltol"] == 1e-6
    with pytest.raises(UgrolError, match="no deck setting"):
        method.deck_settings(0.70, {"abstol": 1e-12})
    for value in (0, -1e-5, "1e-5"):
        with pytest.raises(UgrolError, match="not a positive number"):
            method.deck_settings(0.70, {"reltol": value})


def test_the_deck_settings_reach_the_option_line():
    fields = method.settings_fields({"reltol": 3e-5, "trtol": 0.5, "tmax_share": 0.99, "trail": 2})
    assert "reltol=3e-05" in fields["options"] and "trtol=0.5" in fields["options"]
    assert fields["tmax_share"] == 0.99 and fields["trail"] == 2


@pytest.mark.ngspice
def test_a_deck_whose_spread_exceeds_the_tolerance_fails_its_job(tmp_path, monkeypatch):
    # the planted deck moves the setup boundary 2 ps with the stop time
    decks = tmp_path / "tree" / "decks"
    shutil.copytree(ngspice.DECKS, decks)
    patch = ROOT / "tests" / "cases" / "noisy_trail.patch"
    done = subprocess.run(["patch", "-p1", "-d", str(decks.parent), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(ngspice, "DECKS", decks)

    kit, cell, corner = Kit(), cells.cell("dfxtp_1"), Corner.parse("tt_025C_1v80")
    folder = tmp_path / "run"
    (folder / "jobs").mkdir(parents=True)
    for name, kind, _ in characterise.jobs_of(cell, corner)[:2]:
        characterise._one(kit.name, cell.name, corner.name, name, kind, (), folder)
    name, kind, arguments = next(job for job in characterise.jobs_of(cell, corner) if job[0].endswith("D_setup_rising_rise"))
    with pytest.raises(UgrolError) as caught:
        characterise._one(kit.name, cell.name, corner.name, name, kind, arguments, folder)
    text = str(caught.value)
    assert "OVER the search tolerance" in text and "stop one step later" in text
    assert not (folder / "jobs" / f"{name}.json").exists()
    assert sorted(path.name for path in (folder / "jobs").iterdir()) == sorted(f"{n}.json" for n, _, _ in characterise.jobs_of(cell, corner)[:2])
    # the probe ran before the grid: no grid deck was written
    assert not list((folder / "work" / name).glob("*_grid*.sp"))


@pytest.mark.parametrize("value", [99999.9, -99999.9])
def test_a_value_under_100_ns_prints_finer_than_the_tolerance(value):
    assert search.print_unit(value) == pytest.approx(0.1)
    search.check_print(value, 0.4)


@pytest.mark.parametrize("value", [100001.0, -513217.0])
def test_a_value_over_100_ns_prints_coarser_than_the_tolerance_and_fails(value):
    assert search.print_unit(value) == pytest.approx(1.0)
    with pytest.raises(UgrolError, match="coarser than the search tolerance"):
        search.check_print(value, 0.4)


def test_a_garbled_value_has_no_print_unit():
    with pytest.raises(UgrolError):
        search.print_unit(float("nan"))


@pytest.mark.parametrize("point", ["abc", "688.0", "688.0,-1", "0,2795.2"])
def test_the_command_refuses_a_garbled_point(point, capsys):
    from ugrol import cli

    assert cli.main(["noise", "--run", "noise_refused", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
                     "--table", "D_hold_rising_fall", "--point", point]) == 1
    assert "--point" in capsys.readouterr().err
    assert not (ROOT / "runs" / "noise_refused").exists()
