"""The trim's IF search (benches/channel.py, if_freq): a tone in band is found; a band whose lower
part has no period in the window, or that lies above the search, gives no IF rather than a tone
at its edge."""
import importlib.util

import numpy as np
import pytest

from ramlmv import measure as m

spec = importlib.util.spec_from_file_location("channel_bench", "benches/channel.py")
channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel)


def _trace(f_if, t1=200e-9, dc=0.6, amp=3e-3):
    t = np.linspace(0, t1, 20001)
    return t, dc + 2e4 * (t - t1 / 2) * 1e-3 + amp * np.cos(2 * np.pi * f_if * t + 0.4)


@pytest.mark.parametrize("f_if", [12.4e6, 20.0e6])
def test_an_if_in_band_is_found(f_if):
    t, v = _trace(f_if)
    got = channel.if_freq(t, v, 0, 200e-9, m.F_RF - f_if)
    assert got == pytest.approx(f_if, rel=2e-3)


def test_a_clipped_band_gives_no_if():
    t, v = _trace(5.4e6)
    assert channel.if_freq(t, v, 0, 200e-9, m.F_RF - 5.4e6) is None


def test_no_tone_where_the_lo_puts_it_fails():
    t, v = _trace(16.0e6)   # the tone 3.6 MHz from where the LO says the IF is
    with pytest.raises(m.MeasureError):
        channel.if_freq(t, v, 0, 200e-9, m.F_RF - 12.4e6)


def test_a_band_above_the_search_gives_no_if():
    """An LO 105 MHz under RF (the bank's middle code on a tank far off centre): no IF, so that
    the trim chooses its second code from the zero-crossing LO alone."""
    t, v = _trace(20.0e6)
    assert channel.if_freq(t, v, 0, 200e-9, m.F_RF - 105e6) is None
