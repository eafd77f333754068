"""Tests of measure/model_bench.py's checks that need no simulator: the phase sequence's duty and the
chopped gain at a V_clamp. Known answers tight enough to catch a factor of two or a swapped sign, and
missing or garbled figures, which must fail."""
import math

import pytest

from measure import model_bench


def test_duty_ok_passes_half_and_fails_a_stuck_or_skipped_phase():
    model_bench.duty_ok({"pa_duty_lo": 0.4996, "pa_duty_hi": 0.5004}, ["pa_duty_lo", "pa_duty_hi"], "channel")
    for bad in (0.0, 1.0, 0.25, 0.75, 0.489):
        # the bad window first and last: every window is checked, not only the first
        for figures in ({"pa_duty_lo": bad, "pa_duty_hi": 0.5}, {"pa_duty_lo": 0.5, "pa_duty_hi": bad}):
            with pytest.raises(model_bench.BenchError):
                model_bench.duty_ok(figures, ["pa_duty_lo", "pa_duty_hi"], "channel")


@pytest.mark.parametrize("figures", [{"pa_duty_lo": 0.5}, {"pa_duty_lo": 0.5, "pa_duty_hi": math.nan}])
def test_duty_ok_fails_on_a_missing_or_garbled_figure(figures):
    with pytest.raises(model_bench.BenchError):
        model_bench.duty_ok(figures, ["pa_duty_lo", "pa_duty_hi"], "channel")
