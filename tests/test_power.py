# ============================================================================
# test_power.py   Tests of supply energy per bit and rail ripple
# ============================================================================

import numpy as np
import pytest

from measure.power import energy_per_bit, ripple_mvpp, supply_energy
from measure.wave import WaveformError

FREQUENCY = 1e9
SPAN      = 10e-9
BITS      = 140


@pytest.fixture
def time_axis():
    return np.linspace(0, 12e-9, 12001)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_constant_supply_both_signs(time_axis):
    t = time_axis
    drawn = np.full(t.size, 1e-3)

    # 0.7 V x 1 mA x 10 ns = 7 pJ over 140 bits
    ngspice = energy_per_bit(t, -drawn, 0.7, 1e-9, 11e-9, BITS)
    assert ngspice == pytest.approx(0.05, rel=1e-9)
    delivered = energy_per_bit(t, drawn, 0.7, 1e-9, 11e-9, BITS, into_positive=False)
    assert delivered == pytest.approx(0.05, rel=1e-9)

    with pytest.raises(WaveformError, match="current sign"):
        energy_per_bit(t, drawn, 0.7, 1e-9, 11e-9, BITS)
    with pytest.raises(WaveformError, match="current sign"):
        energy_per_bit(t, -drawn, 0.7, 1e-9, 11e-9, BITS, into_positive=False)

    assert supply_energy(t, -drawn, np.full(t.size, 0.7), 1e-9, 11e-9) == pytest.approx(7e-12, rel=1e-9)


def test_sine_supply_includes_half_product(time_axis):
    t = time_axis
    phase = 2 * np.pi * FREQUENCY * t
    voltage = 0.7 + 0.1 * np.sin(phase)
    current = -(2e-3 + 2e-3 * np.sin(phase))

    # mean power 0.7 x 2 mA + 0.1 x 2 mA / 2 = 1.5 mW over ten whole periods
    expected = 1e12 * 1.5e-3 * SPAN / BITS
    measured = energy_per_bit(t, current, voltage, 1e-9, 1e-9 + SPAN, BITS)
    assert measured == pytest.approx(expected, rel=1e-4)


def test_partial_window_interpolates_ends():
    t = np.array([0.0, 3e-9, 7e-9, 10e-9])
    current = -1e-3 * t / 1e-9                 # ramp, 1 mA per ns

    # 0.5 V x integral of t from 2 to 5 ns = 0.5 x 10.5 pJ/V
    assert supply_energy(t, current, 0.5, 2e-9, 5e-9) == pytest.approx(5.25e-12, rel=1e-12)
    assert energy_per_bit(t, current, 0.5, 2e-9, 5e-9, 21) == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (1e-9, 13e-9), (14e-9, 15e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_window_outside_data(time_axis, t0, t1):
    current = np.full(time_axis.size, -1e-3)
    with pytest.raises(WaveformError):
        energy_per_bit(time_axis, current, 0.7, t0, t1, BITS)


@pytest.mark.parametrize("bits", [0, -5, 2.5, None])
def test_bad_bit_count(time_axis, bits):
    current = np.full(time_axis.size, -1e-3)
    with pytest.raises(WaveformError, match="bit count"):
        energy_per_bit(time_axis, current, 0.7, 1e-9, 11e-9, bits)


def test_garbled_supply(time_axis):
    t = time_axis
    current = np.full(t.size, -1e-3)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        energy_per_bit(t, broken, 0.7, 1e-9, 11e-9, BITS)
    with pytest.raises(WaveformError, match="shape"):
        energy_per_bit(t, current[:-1], 0.7, 1e-9, 11e-9, BITS)
    with pytest.raises(WaveformError, match="shape"):
        energy_per_bit(t, current, np.full(10, 0.7), 1e-9, 11e-9, BITS)
    with pytest.raises(WaveformError, match="backwards"):
        energy_per_bit(t[::-1], current, 0.7, 1e-9, 11e-9, BITS)


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def test_ripple_peak_to_peak(time_axis):
    t = time_axis
    rail = 0.665 + 0.010 * np.sin(2 * np.pi * FREQUENCY * t)

    # 10 mV amplitude is 20 mVpp
    assert ripple_mvpp(t, rail, 1e-9, 11e-9) == pytest.approx(20.0, rel=1e-4)

    # a droop outside the window is not seen
    rail[t > 11.5e-9] -= 0.050
    assert ripple_mvpp(t, rail, 1e-9, 11e-9) == pytest.approx(20.0, rel=1e-4)
    assert ripple_mvpp(t, rail, 1e-9, 12e-9) > 60.0

    with pytest.raises(WaveformError, match="outside"):
        ripple_mvpp(t, rail, 1e-9, 13e-9)
