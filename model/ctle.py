# ==============================================================================
# ctle.py                   CTLE response of each code
# ==============================================================================

import numpy as np


def response(params, code, freq):
    """Complex pad-to-output response of one code at the frequencies given (Hz).

    The table is interpolated in log frequency. Below its first point the gain
    is held and the phase runs linearly to zero at DC; above its last point the
    gain is held and the phase follows the last group delay.
    """
    if not 0 <= code < len(params.ctle_gain_db):
        raise ValueError("CTLE code %r out of range" % (code,))
    table = np.asarray(params.ctle_freq_hz)
    gain = np.asarray(params.ctle_gain_db[code])
    phase = np.unwrap(np.radians(params.ctle_phase_deg[code]))
    freq = np.asarray(freq, dtype=float)

    inside = np.clip(freq, table[0], table[-1])
    magnitude = 10 ** (np.interp(np.log(inside), np.log(table), gain) / 20)
    angle = np.interp(np.log(inside), np.log(table), phase)

    # Phase outside the table
    low = freq < table[0]
    angle[low] = phase[0] * freq[low] / table[0]
    high = freq > table[-1]
    slope = (phase[-1] - phase[-2]) / (table[-1] - table[-2])
    angle[high] = phase[-1] + slope * (freq[high] - table[-1])
    return magnitude * np.exp(1j * angle)


def boost_db(params, code, high=625e6, low=None):
    """Gain at high over the gain at low (DC, the first table point, by default), dB."""
    low = params.ctle_freq_hz[0] if low is None else low
    values = np.abs(response(params, code, np.array([low, high])))
    return float(20 * np.log10(values[1] / values[0]))
