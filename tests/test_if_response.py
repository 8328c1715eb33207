import importlib.util
from pathlib import Path

import pytest

from porphase import measure

SPEC = importlib.util.spec_from_file_location("if_response", Path(__file__).resolve().parents[1] / "benches/if_response.py")
if_response = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(if_response)


def test_tone_times_known_answers():
    assert if_response.tone_times(10e6) == pytest.approx((500e-9, 910e-9))
    assert if_response.tone_times(5e6) == pytest.approx((700e-9, 1310e-9))
    wanted, stop = if_response.tone_times(15e6)
    assert wanted == pytest.approx(433.3e-9)
    assert stop - wanted >= measure.SETTLE + measure.FIT_PERIODS / 15e6


def test_tone_times_refuse_a_bad_if():
    with pytest.raises(measure.MeasureError):
        if_response.tone_times(0)
