"""Supply share in the phase-noise plot"""

import functools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))
sys.path.insert(0, str(ROOT))

import phase_noise  # noqa: E402
from model import noise, response  # noqa: E402
from runs import PlotError  # noqa: E402

SUPPLY_LINES = """supply transfer points MHz: 0.01 7.8125 31.25 62.5
supply transfer MHz/V: 919.60 909.12 908.38 907.70
supply_noise_uv = 100
supply_jitter_ps = 0.7000
"""


def model_log(supply=SUPPLY_LINES):
    return (CASES / "plots_model_tt.log").read_text() + supply


def test_supply_lines_give_the_supply_share():
    print("noise budget from a log with the supply's transfer")
    figures = phase_noise.parse_model_log(model_log())
    assert figures["supply_points_hz"] == pytest.approx([10e3, 7.8125e6, 31.25e6, 62.5e6])
    assert figures["supply_noise_v"] == pytest.approx(100e-6)
    result = phase_noise.budget(figures)
    supply = functools.partial(noise.supply_time_psd, noise_rms_v=100e-6, points_hz=figures["supply_points_hz"],
                               transfer_hz_per_v=figures["supply_transfer_hz_per_v"], output_hz=response.OUTPUT_HZ,
                               band_hz=response.JITTER_BAND_HZ)
    direct = response.noise_budget(1.129e-12, 0.03125, 0.00048828, 37.87e-15, 56.5e-15, supply_psd=supply)
    assert result["shares_s"]["supply"] == pytest.approx(direct["shares_s"]["supply"], rel=2e-3)
    assert result["jitter_s"] > phase_noise.budget(phase_noise.parse_model_log(model_log("")))["jitter_s"]


def test_log_without_the_supply_has_no_supply_share():
    print("noise budget from a log of a model without the supply")
    result = phase_noise.budget(phase_noise.parse_model_log(model_log("")))
    assert "supply" not in result["shares_s"]


@pytest.mark.parametrize("supply", [
    SUPPLY_LINES.replace("supply transfer MHz/V: 919.60 909.12 908.38 907.70\n", ""),
    SUPPLY_LINES.replace("907.70", "907.7O"),
    SUPPLY_LINES.replace(" 907.70", ""),
    SUPPLY_LINES.replace("supply_noise_uv = 100", "supply_noise_uv = -100"),
])
def test_missing_or_garbled_supply_lines_fail(supply):
    print("log with its supply lines missing or garbled")
    with pytest.raises(PlotError):
        phase_noise.parse_model_log(model_log(supply))
