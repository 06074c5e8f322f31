import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from pll import budget, noise, oscfit
from test_noise import design_lock, flat
from test_oscfit import TRUE


def stand_in(sources, figures, name):
    return SimpleNamespace(__name__=name, measure=lambda setup, lock: (sources, figures))


def run_bench(monkeypatch, tmp_path, capsys, osc_sources, loop_sources, osc_figures=None, loop_figures=None):
    lock = dict(design_lock(), icp_up=0.54e-3, icp_down=0.52e-3)
    monkeypatch.setattr(budget, "measure_lock", lambda setup: (lock, 1e-4))
    monkeypatch.setattr(budget, "oscnoise", stand_in(osc_sources, osc_figures or {}, "pll.oscnoise"))
    monkeypatch.setattr(budget, "loopnoise", stand_in(loop_sources, loop_figures or {}, "pll.loopnoise"))
    assert budget.main(["--out", str(tmp_path), "--corner", "tt"]) == 0
    return capsys.readouterr().out


def printed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    assert len(found) == 1, name
    return float(found[0])


# LOCK POINT

def test_lock_point_takes_the_mean_pump_current_at_the_lock_voltage():
    oscillator = {"band": 9, "vctrl": 0.59, "kvco": 950e6}
    pump = {"volts": np.array([0.5, 0.6, 0.7]), "up": np.array([500e-6, 520e-6, 540e-6]),
            "down": np.array([480e-6, 490e-6, 500e-6]), "cap": 0.6e-12}
    lock = budget.lock_point(oscillator, pump, {"r": 3.4e3, "c1": 18.6e-12, "c2": 0.85e-12}, {"reset_pulse": 270e-12})
    assert lock["icp_up"] == pytest.approx(518e-6)
    assert lock["icp_down"] == pytest.approx(489e-6)
    assert lock["icp"] == pytest.approx(503.5e-6)
    assert lock["f_osc"] == pytest.approx(10e9)
    assert (lock["band"], lock["vctrl"], lock["kvco"], lock["c_vctrl"]) == (9, 0.59, 950e6, 0.6e-12)
    assert (lock["r"], lock["c1"], lock["c2"], lock["reset_pulse"]) == (3.4e3, 18.6e-12, 0.85e-12, 270e-12)
    noise.checked_lock(lock)


def test_oscillator_lock_from_the_fitted_curve(monkeypatch, tmp_path):
    target = float(oscfit.model_frequency(TRUE, 12, 0.58))
    bank = {band: float(oscfit.model_frequency(TRUE, band, oscfit.VPRESET)) for band in (9, 12, 6, 3, 10, 15, 5, 0)}
    monkeypatch.setattr(oscfit, "read_bank", lambda setup, groups: bank)

    def run_decks(setup, decks):
        found = []
        for name, _ in decks:
            band, volts = re.fullmatch(r"osc_b(\d+)_([0-9.]+)", name).groups()
            found.append(float(oscfit.model_frequency(TRUE, int(band), float(volts))))
        return found

    monkeypatch.setattr(oscfit, "run_decks", run_decks)
    monkeypatch.setattr(oscfit, "curve_frequency", lambda frequency: frequency)
    setup = SimpleNamespace(vdd=1.2, folder=tmp_path)
    found = budget.measure_oscillator(setup, target)
    band, vctrl = oscfit.lock_point(TRUE, target)
    assert found["band"] == band
    assert found["vctrl"] == pytest.approx(vctrl, abs=1e-3)
    assert oscfit.model_frequency(TRUE, band, found["vctrl"]) == pytest.approx(target, rel=1e-4)
    assert found["kvco"] == pytest.approx(float(oscfit.kvco(TRUE, band, vctrl)), rel=1e-3)


# WHOLE BENCH ON STAND-IN SOURCES

def test_bench_prints_the_estimate_and_each_share(monkeypatch, tmp_path, capsys):
    osc = [flat("tank", "output_phase", 3e-14)]
    loop = [flat("pump", "output_phase", 1e-14)]
    text = run_bench(monkeypatch, tmp_path, capsys, osc, loop, {"isf_rms": 0.2}, {"pump_duty_pct": 8.6})
    lines = text.splitlines()
    index = lines.index(next(line for line in lines if line.startswith("jitter_rms_ps = ")))
    assert lines[index - 1].startswith("# estimate")
    # 4e-14 rad^2/Hz over 99.9 MHz at 5 GHz
    assert printed(text, "jitter_rms_ps") == pytest.approx(math.sqrt(4e-14 * 99.9e6) / (2 * math.pi * 5e9) * 1e12,
                                                           rel=1e-3)
    assert printed(text, "share_tank_pct") == pytest.approx(75, rel=1e-3)
    assert printed(text, "share_pump_pct") == pytest.approx(25, rel=1e-3)
    assert printed(text, "jitter_tank_fs") == pytest.approx(math.sqrt(3) * printed(text, "jitter_pump_fs"), rel=1e-3)
    assert printed(text, "isf_rms") == 0.2
    assert printed(text, "pump_duty_pct") == 8.6
    assert printed(text, "loop_phase_margin_deg") == pytest.approx(61.9, abs=0.1)
    assert printed(text, "icp_ua") == pytest.approx(530)
    assert printed(text, "reference_jitter_assumed_fs") > 0
    freqs, columns = noise.read_spectra(tmp_path / "budget_spectra.csv")
    assert list(columns) == ["total", "tank", "pump"]
    assert freqs[0] == pytest.approx(noise.PLOT_RANGE[0]) and freqs[-1] == pytest.approx(noise.PLOT_RANGE[1])


def test_every_kind_combines(monkeypatch, tmp_path, capsys):
    osc = [flat("tail", "vco_frequency", 100.0), flat("tank", "vco_phase", 1e-15)]
    loop = [flat("pump", "pump_current", 1e-23), flat("resistor", "filter_voltage", 6e-17),
            flat("buffers", "output_phase", 1e-16), flat("edges", "detector_phase", 1e-17)]
    text = run_bench(monkeypatch, tmp_path, capsys, osc, loop)
    shares = [printed(text, f"share_{name}_pct") for name in ("tail", "tank", "pump", "resistor", "buffers", "edges")]
    assert printed(text, "jitter_edges_fs") > 0
    assert sum(shares) == pytest.approx(100, abs=0.01)
    assert 0 < printed(text, "jitter_rms_ps") < 1.5


@pytest.mark.parametrize("osc_figures, loop_figures", [({"isf_rms": float("nan")}, {}), ({"x": 1.0}, {"x": 2.0}),
                                                       ({"bad name": 1.0}, {}), ({"x": "one"}, {}),
                                                       ({"icp_ua": 500.0}, {})])
def test_bad_figures_fail(monkeypatch, tmp_path, capsys, osc_figures, loop_figures):
    with pytest.raises(RuntimeError):
        run_bench(monkeypatch, tmp_path, capsys, [flat("tank", "output_phase", 1e-14)],
                  [flat("pump", "output_phase", 1e-14)], osc_figures, loop_figures)


def test_failed_module_or_bad_source_fails(monkeypatch, tmp_path, capsys):
    def broken(setup, lock):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(budget, "measure_lock", lambda setup: (dict(design_lock(), icp_up=1e-3, icp_down=1e-3), 0))
    monkeypatch.setattr(budget, "oscnoise", SimpleNamespace(__name__="pll.oscnoise", measure=broken))
    with pytest.raises(RuntimeError, match="ngspice"):
        budget.main(["--out", str(tmp_path)])
    with pytest.raises(ValueError, match="covers"):
        run_bench(monkeypatch, tmp_path, capsys, [flat("tank", "vco_phase", 1e-14, 1e6, 1e9)], [])
