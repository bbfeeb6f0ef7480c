# ==============================================================================
# test_make.py  Corner selection of the bench targets
# ==============================================================================

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_make(*arguments):
    return subprocess.run(["make", "-s", "-C", str(ROOT), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_unknown_corner_stops_with_the_list():
    done = run_make("nf", "CORNER=nokit")
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr
    for corner in ("tt", "slow", "slow_cold", "fast"):
        assert corner in done.stderr.split("corners are:")[1].split()


def test_known_corner_passes_the_check():
    done = run_make("corner", "CORNER=slow_cold")
    assert done.returncode == 0, done.stderr


def test_unknown_variant_stops_with_the_list():
    done = run_make("sp", "VARIANT=nokit")
    assert done.returncode != 0
    assert "unknown variant 'nokit'" in done.stderr
    assert done.stderr.split("variants are:")[1].splitlines()[0].split() == ["single", "diff"]


def test_bench_outside_the_variant_stops_with_its_benches():
    done = run_make("stress", "VARIANT=diff")
    assert done.returncode != 0
    assert "the diff variant has no bench 'stress'" in done.stderr
    assert "two_tone" in done.stderr.split("its benches are:")[1].splitlines()[0].split()


def test_known_variant_passes_the_check():
    done = run_make("variant", "VARIANT=diff")
    assert done.returncode == 0, done.stderr


def test_unknown_gain_stops_with_the_list():
    done = run_make("sp", "GAIN=nokit")
    assert done.returncode != 0
    assert "unknown gain 'nokit'; the gains are: high low" in done.stderr


def test_low_gain_only_for_the_rf_benches():
    done = run_make("wake", "GAIN=low")
    assert done.returncode != 0
    assert "GAIN=low is for the benches" in done.stderr


def test_low_gain_sp_runs_the_low_gain_bench():
    done = run_make("-n", "sp", "GAIN=low", "CORNER=slow", "VARIANT=diff")
    assert done.returncode == 0, done.stderr
    assert "signoff sim signoff/bigbandlna_diff.toml sp_low" in done.stdout
    assert "--out build/sim/diff/low/sp" in done.stdout
