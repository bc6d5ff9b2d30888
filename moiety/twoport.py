"""Two-port figures from an ngspice S-parameter sweep: gain, input match and stability."""
import numpy as np
import skrf

BAND_HZ = (2.402e9, 2.48e9)
CENTRE_HZ = 2.44e9


def network(record):
    """The sweep of one sp plot as a 50-ohm scikit-rf network."""
    frequency = record.frequency.real
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            s[:, row - 1, column - 1] = record[f"s_{row}_{column}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def figures(net):
    """S21 and S22 at the centre, the largest S11 in band, and the lowest K and mu over the sweep."""
    frequency, s = net.f, net.s
    band = (frequency >= BAND_HZ[0] - 1) & (frequency <= BAND_HZ[1] + 1)
    centre = int(np.argmin(abs(frequency - CENTRE_HZ)))
    if abs(frequency[centre] - CENTRE_HZ) > 1 or band.sum() < 3:
        raise ValueError("the sweep misses 2.44 GHz or the band")
    k = net.stability
    mu = (1 - abs(s[:, 0, 0]) ** 2) / (abs(s[:, 1, 1] - np.linalg.det(s) * np.conj(s[:, 0, 0]))
                                       + abs(s[:, 0, 1] * s[:, 1, 0]))
    db = 20 * np.log10(abs(s))
    return {
        "s21_db": float(db[centre, 1, 0]),
        "s11_max_db": float(db[band, 0, 0].max()),
        "s22_db": float(db[centre, 1, 1]),
        "k_min": float(k.min()),
        "mu_min": float(mu.min()),
        "k_min_ghz": float(frequency[int(np.argmin(k))] / 1e9),
    }
