import numpy as np


class TouchstoneError(ValueError):
    pass


def read_s21(path):
    """Frequencies and S21 of a two-port Touchstone file, read with scikit-rf."""
    import skrf

    try:
        network = skrf.Network(str(path))
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: no such file") from None
    except Exception as err:     # scikit-rf raises several kinds on a bad file
        raise TouchstoneError(f"{path}: not a readable Touchstone file ({err})") from None
    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports} ports, expected 2")
    if not np.allclose(network.z0, 50.0):
        raise TouchstoneError(f"{path}: reference impedance is not 50 ohm")
    return network.f, network.s[:, 1, 0]


def source_spectrum(freq, ui, edge, start):
    """Spectrum of one UI of a 1 V one: linear edges of `edge`, the rise centred at `start`."""
    return ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * (start + ui / 2))


def pulse_response(freq, s21, ui, edge=50e-12, start=0.0, size=2**14):
    """Output of a 50 ohm matched channel for one UI of a one from a 1 V, 50 ohm source.

    The frequencies must be a uniform grid starting one step above DC; DC is taken from the first
    two points (real part extrapolated, imaginary part zero). Returns (time, volts)."""
    freq = np.asarray(freq, dtype=float)
    step = freq[0]
    if freq.size < 16 or np.max(np.abs(np.diff(freq) - step)) > 1e-6 * step:
        raise TouchstoneError("frequencies must be a uniform grid from one step above DC")
    if not np.all(np.isfinite(s21)):
        raise TouchstoneError("S21 holds NaN or an infinite value")
    dc = 2 * s21[0].real - s21[1].real
    grid = np.concatenate([[0.0], freq])
    response = np.concatenate([[dc], s21]) * source_spectrum(grid, ui, edge, start) / 2
    size = max(size, 2 * grid.size)
    wave = np.fft.irfft(response, n=size) * size * step
    return np.arange(size) / (size * step), wave
