"""Tests of the ngspice output reader"""

import re
from pathlib import Path

import numpy as np
import pytest

from foulex import kit, spicedata, trim
from foulex.spicedata import read_wrdata

CASES = Path(__file__).parent / "cases"


def divider(freq):
    impedance = 1 / (1 / 2e3 + 2j * np.pi * freq * 1e-9)
    out = impedance / (1e3 + impedance)
    return out, -(1 - out) / 1e3


@pytest.fixture(scope="module")
def fresh_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    kit.run((CASES / "wrdata_rc.sp").read_text(), folder.resolve())
    return folder


# Check each layout written by this ngspice
def test_one_complex_vector(fresh_run):
    freq, (out,) = read_wrdata(fresh_run / "ac_one.txt", complex_values=True, rows=11)
    assert np.allclose(freq, np.linspace(1e5, 1.1e6, 11))
    assert np.allclose(out, divider(freq)[0], rtol=1e-8)


def test_two_complex_vectors(fresh_run):
    freq, (out, current) = read_wrdata(fresh_run / "ac_two.txt", vectors=2, complex_values=True, rows=11)
    expected_out, expected_current = divider(freq)
    assert np.allclose(out, expected_out, rtol=1e-8)
    assert np.allclose(current, expected_current, rtol=1e-8)


def test_single_scale_and_names(fresh_run):
    for name in ("ac_single.txt", "ac_names.txt"):
        freq, (out, current) = read_wrdata(fresh_run / name, vectors=2, complex_values=True, rows=11)
        assert np.allclose(current, divider(freq)[1], rtol=1e-8)


def test_complex_and_real_vector(fresh_run):
    freq, (out, magnitude) = read_wrdata(fresh_run / "ac_mixed.txt", vectors=2,
                                         complex_values=[True, False], rows=11)
    assert magnitude.dtype == float
    assert np.allclose(magnitude, np.abs(divider(freq)[0]), rtol=1e-8)


def test_real_transient(fresh_run):
    time, (source, out) = read_wrdata(fresh_run / "tran.txt", vectors=2)
    assert time[0] == 0 and time[-1] == pytest.approx(2e-6)
    assert np.allclose(source, np.sin(2 * np.pi * 1e6 * time), atol=1e-6)


def test_wrong_layout_is_refused(fresh_run):
    with pytest.raises(ValueError):
        read_wrdata(fresh_run / "ac_two.txt", vectors=2, complex_values=False)


# Check saved cases
def test_saved_case_reads():
    freq, (out, current) = read_wrdata(CASES / "ac_two.txt", vectors=2, complex_values=True, rows=11)
    assert np.allclose(out, divider(freq)[0], rtol=1e-8)


@pytest.mark.parametrize("name", [
    "ac_two_cut.txt",
    "ac_two_garbled.txt",
    "ac_two_nan.txt",
    "ac_two_inf.txt",
    "ac_two_number_cut.txt",
    "ac_two_digits.txt",
    "ac_two_column_lost.txt",
    "ac_two_overflow.txt",
    "ac_two_scale_mismatch.txt",
    "empty.txt",
])
def test_damaged_file_fails(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, vectors=2, complex_values=True)


def test_padded_vector_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "ac_padded_vector.txt", vectors=2, complex_values=[True, False])


def test_short_file_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "ac_two_short.txt", vectors=2, complex_values=True, rows=11)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_run.txt", vectors=2, complex_values=True)


# Operating-point logs
def test_fallback_log_fails_and_names_the_run():
    text = (CASES / "op_fallback.log").read_text()
    assert spicedata.fallback_line(text) == "Warning: source stepping failed"
    with pytest.raises(RuntimeError, match="wide at ss_cold sample 3: ngspice fell back"):
        spicedata.check_log(text, "wide at ss_cold sample 3")


def test_clean_log_passes():
    text = (CASES / "op_clean.log").read_text()
    assert "Source stepping completed" in text
    assert spicedata.fallback_line(text) is None
    spicedata.check_log(text, "supply at tt")


@pytest.mark.parametrize("keep", [0, 3])
def test_empty_or_cut_log_fails(keep):
    text = "\n".join((CASES / "op_clean.log").read_text().splitlines()[:keep])
    with pytest.raises(RuntimeError, match="amp at tt"):
        spicedata.check_log(text, "amp at tt")


def test_fallback_deck_still_falls_back(tmp_path):
    log = kit.run((CASES / "op_fallback.sp").read_text(), tmp_path)
    with pytest.raises(RuntimeError, match="fell back"):
        spicedata.check_log(log, "op_fallback")


# Rawfile of a settling run
@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    deck = folder / "settle_rc.sp"
    deck.write_text((CASES / "settle_rc.sp").read_text())
    nodeset, count = trim.settle(deck, folder, "settle_rc")
    return folder, nodeset, count


def test_settle_writes_last_point(settled):
    folder, nodeset, count = settled
    last = spicedata.read_raw_last(folder / "settle_rc.raw")
    assert last["time"] == pytest.approx(10e-6)
    assert last["v(mid)"] == pytest.approx(0.6, abs=1e-6)
    assert last["v(slow)"] == pytest.approx(1.2 * (1 - np.exp(-5)), rel=2e-3)
    assert count == 3
    written = dict(re.findall(r"(?m)^\.nodeset v\((\w+)\)=(\S+)$", nodeset.read_text()))
    assert sorted(written) == ["mid", "slow", "vdd"]
    assert float(written["mid"]) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) - 40],
    lambda text: text.replace("No. Points:", "No. Pts:"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text[:text.rindex("e-")] + "x" + text[text.rindex("e-") + 1:],
    lambda text: "",
])
def test_damaged_rawfile_fails(settled, tmp_path, damage):
    folder, _, _ = settled
    path = tmp_path / "damaged.raw"
    path.write_text(damage((folder / "settle_rc.raw").read_text()))
    with pytest.raises(ValueError):
        spicedata.read_raw_last(path)
