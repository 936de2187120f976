import numpy as np

BOLTZMANN = 1.380649e-23


def leeson_dbc_hz(offset_hz, carrier_hz, loaded_q, noise_factor, signal_power_w, temp_c=27.0, flicker_corner_hz=0.0):
    """Leeson's single-sideband phase noise L(fm) in dBc/Hz."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    kelvin = temp_c + 273.15
    floor = 2 * noise_factor * BOLTZMANN * kelvin / signal_power_w
    resonator = 1 + (carrier_hz / (2 * loaded_q * offset_hz)) ** 2
    flicker = 1 + flicker_corner_hz / offset_hz
    return 10 * np.log10(floor * resonator * flicker)
