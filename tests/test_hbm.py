import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import rfmeas
from rfmeas import MeasureError

ROOT = Path(__file__).parents[1]
INSTANCE = "Xsource pin 0 hbm_source"
AMMETER = "i(vshort)"


def ramp_then_decay(peak, start, top, tau, step=0.25e-9, stop=600e-9):
    # top is moved onto a sample, so the peak is exact
    time = np.arange(int(round(stop / step)) + 1) * step
    top = time[np.argmin(np.abs(time - top))]
    current = np.where(
        time < top,
        peak * np.clip((time - start) / (top - start), 0, None),
        peak * np.exp(-(time - top) / tau),
    )
    return time, current


def run_short(folder, *parameters):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the HBM short-circuit tests need it")

    # COPY OF THE PROJECT LAYOUT
    # ngspice reads the include from the deck's own folder, so an edited copy of the deck
    # needs benches/hbm_source.spice two folders above it, as in the project.
    deck_folder = folder / "tests" / "cases"
    deck_folder.mkdir(parents=True)
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "hbm_source.spice", folder / "benches")
    deck = (ROOT / "tests" / "cases" / "hbm_short.sp").read_text()
    assert deck.count(INSTANCE + "\n") == 1
    deck = deck.replace(INSTANCE + "\n", " ".join((INSTANCE, *parameters)) + "\n")
    (deck_folder / "hbm_short.sp").write_text(deck)

    # RUN
    result = subprocess.run(
        [ngspice, "-b", "hbm_short.sp"], cwd=deck_folder, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return rfmeas.hbm_figures_from_file(deck_folder / "hbm_short.txt", AMMETER)


@pytest.fixture(scope="module")
def shorts(tmp_path_factory):
    return {
        name: run_short(tmp_path_factory.mktemp(name), *parameters)
        for name, parameters in [
            ("positive", ()),
            ("negative", ("volts=-2000",)),
            ("wide_body", ("c=150p",)),
            ("top", ("volts={hbm_volts}",)),
            ("negative_top", ("volts={-hbm_volts}",)),
        ]
    }


# KNOWN ANSWERS
def test_ramp_then_decay():
    # 10% to 90% of a ramp of 9.9 ns is 7.92 ns; exp(-t/tau) reaches 0.368 at tau ln(1/0.368)
    time, current = ramp_then_decay(1.3, 5.1e-9, 15e-9, 150e-9)
    figures = rfmeas.hbm_figures(time, current)
    assert figures.peak == pytest.approx(1.3, rel=1e-12)
    assert figures.rise == pytest.approx(7.92e-9, abs=1e-13)
    assert figures.decay == pytest.approx(150e-9 * np.log(1 / 0.368), abs=5e-12)
    assert rfmeas.check_hbm(figures, 2000) is figures


def test_negative_discharge():
    time, current = ramp_then_decay(1.3, 5.1e-9, 15e-9, 150e-9)
    figures = rfmeas.hbm_figures(time, -current)
    assert figures.peak == pytest.approx(-1.3, rel=1e-12)
    assert figures.rise == pytest.approx(7.92e-9, abs=1e-13)
    assert figures.decay == pytest.approx(150e-9 * np.log(1 / 0.368), abs=5e-12)
    rfmeas.check_hbm(figures, -2000)
    with pytest.raises(MeasureError, match="opposite sign to the 2000 V discharge"):
        rfmeas.check_hbm(figures, 2000)


def test_crossings_between_samples():
    # on a 1 ns grid every level falls between samples; the ramp is read exactly, the decay to 1 ps
    time, current = ramp_then_decay(0.8, 1.3e-9, 11e-9, 60e-9, step=1e-9, stop=300e-9)
    figures = rfmeas.hbm_figures(time, current)
    assert figures.rise == pytest.approx(0.8 * 9.7e-9, abs=1e-13)
    assert figures.decay == pytest.approx(60e-9 * np.log(1 / 0.368), abs=1e-12)


# LIMITS
def test_peak_limits_scale_with_voltage():
    figures = rfmeas.HbmFigures(peak=0.65, rise=8e-9, decay=150e-9)
    assert rfmeas.hbm_violations(figures, 1000) == []
    assert rfmeas.hbm_violations(figures, 2000) == ["peak 0.65 A outside 1.2 to 1.48 A at 2000 V"]
    assert rfmeas.hbm_violations(rfmeas.HbmFigures(2.9, 8e-9, 150e-9), 4000) == []
    assert len(rfmeas.hbm_violations(rfmeas.HbmFigures(3.0, 8e-9, 150e-9), 4000)) == 1


@pytest.mark.parametrize(
    "rise, decay, good",
    [
        (2e-9, 130e-9, True),
        (10e-9, 170e-9, True),
        (1.9e-9, 150e-9, False),
        (10.1e-9, 150e-9, False),
        (8e-9, 129e-9, False),
        (8e-9, 171e-9, False),
    ],
)
def test_time_limits(rise, decay, good):
    violations = rfmeas.hbm_violations(rfmeas.HbmFigures(1.3, rise, decay), 2000)
    assert (violations == []) is good


def test_every_violation_named():
    time, current = ramp_then_decay(0.9, 1e-9, 16e-9, 200e-9)
    figures = rfmeas.hbm_figures(time, current)
    with pytest.raises(MeasureError) as caught:
        rfmeas.check_hbm(figures, -2000)
    message = str(caught.value)
    for part in ["opposite sign", "peak 0.9 A outside", "rise time 12.00 ns", "decay time 199.9 ns"]:
        assert part in message


def test_bad_voltage():
    figures = rfmeas.HbmFigures(1.3, 8e-9, 150e-9)
    for volts in (0, float("nan")):
        with pytest.raises(MeasureError, match="test voltage"):
            rfmeas.check_hbm(figures, volts)


# WAVEFORMS THAT CANNOT BE MEASURED
def test_record_ends_before_decay():
    time, current = ramp_then_decay(1.3, 5.1e-9, 15e-9, 150e-9, stop=100e-9)
    with pytest.raises(MeasureError, match="never falls to 36.8%"):
        rfmeas.hbm_figures(time, current)


def test_peak_on_last_sample():
    time, current = ramp_then_decay(1.3, 5.1e-9, 15e-9, 150e-9)
    with pytest.raises(MeasureError, match="never falls to 36.8%"):
        rfmeas.hbm_figures(time[:61], current[:61])


def test_record_starts_above_ten_percent():
    time, current = ramp_then_decay(1.3, 5.1e-9, 15e-9, 150e-9)
    for first in (30, 58, 60):
        with pytest.raises(MeasureError, match="never rises through 10% and 90%"):
            rfmeas.hbm_figures(time[first:], current[first:])


def test_bad_arrays():
    time, current = ramp_then_decay(1.3, 5.1e-9, 15e-9, 150e-9)
    with pytest.raises(MeasureError, match="zero throughout"):
        rfmeas.hbm_figures(time, 0 * current)
    with pytest.raises(MeasureError, match="NaN"):
        rfmeas.hbm_figures(time, np.where(time > 300e-9, np.nan, current))
    with pytest.raises(MeasureError, match="length mismatch"):
        rfmeas.hbm_figures(time, current[:-1])
    with pytest.raises(MeasureError, match="does not increase"):
        rfmeas.hbm_figures(time[::-1], current)
    with pytest.raises(MeasureError, match="complex"):
        rfmeas.hbm_figures(time, current + 0j)


# FILES
@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty file"),
        ("hbm_truncated.txt", "looks truncated"),
        ("hbm_garbled.txt", r"line 6: '7.31189594e-O1' is not a number"),
        ("hbm_ends_early.txt", r"never falls to 36.8%.*ends at 40.0 ns"),
    ],
)
def test_bad_file(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        rfmeas.hbm_figures_from_file(cases / name, AMMETER)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read .*absent.txt: No such file"):
        rfmeas.hbm_figures_from_file(tmp_path / "absent.txt", AMMETER)


def test_wrong_vector(cases):
    with pytest.raises(MeasureError, match=r"no vector 'i\(vprobe\)'"):
        rfmeas.hbm_figures_from_file(cases / "hbm_ends_early.txt", "i(vprobe)")


def test_not_a_transient(cases):
    with pytest.raises(MeasureError, match="scale 'frequency'"):
        rfmeas.hbm_figures_from_file(cases / "ac_good.txt", "db(v(out))")


# SOURCE NETWORK INTO A SHORT
def test_source_meets_standard(shorts):
    rfmeas.check_hbm(shorts["positive"], 2000)


def test_negative_source_meets_standard(shorts):
    positive, negative = shorts["positive"], shorts["negative"]
    rfmeas.check_hbm(negative, -2000)
    assert negative.peak == pytest.approx(-positive.peak, rel=1e-3)
    assert negative.rise == pytest.approx(positive.rise, rel=1e-3)
    assert negative.decay == pytest.approx(positive.decay, rel=1e-3)


def test_decks_setting_at_top_of_window(shorts):
    # the 2 kV decks charge the network to hbm_volts, which must give the window's 1.48 A in either polarity
    for name, sign in [("top", 1), ("negative_top", -1)]:
        figures = shorts[name]
        rfmeas.check_hbm(figures, sign * 2000)
        assert sign * figures.peak == pytest.approx(1.48, abs=0.005)
        assert figures.rise == pytest.approx(shorts["positive"].rise, rel=1e-3)
        assert figures.decay == pytest.approx(shorts["positive"].decay, rel=1e-3)


def test_standard_setting_near_bottom_of_window(shorts):
    # the same network at 2000 V sits near 1.22 A, so a row judged there would miss 18% of the current
    assert shorts["positive"].peak == pytest.approx(1.22, abs=0.005)


def test_wide_body_capacitor_fails(shorts):
    # 150 pF stretches R C from 150 ns to 225 ns; the peak and the rise stay inside
    figures = shorts["wide_body"]
    assert figures.decay == pytest.approx(225e-9, rel=0.03)
    violations = rfmeas.hbm_violations(figures, 2000)
    assert len(violations) == 1 and violations[0].startswith("decay time")
    with pytest.raises(MeasureError, match="decay time 2"):
        rfmeas.check_hbm(figures, 2000)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_short(tmp_path)
