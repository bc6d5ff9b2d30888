"""Port powers, supply power and power-added efficiency from transient waveforms."""
import numpy as np

from moiety.spectrum import tone, window


class SwappedPortsError(ValueError):
    pass


def port_powers(t, v_source, v_in, v_out, f0, cycles=10, r_source=50.0, r_load=50.0):
    """Available, delivered and output power at f0.

    v_source is the source EMF node behind r_source, v_in the amplifier input
    node and v_out the output node across r_load.
    """
    vs = tone(t, v_source, f0, cycles)
    vi = tone(t, v_in, f0, cycles)
    vo = tone(t, v_out, f0, cycles)
    available = abs(vs) ** 2 / (8 * r_source)
    delivered = 0.5 * (vi * np.conj((vs - vi) / r_source)).real
    output = abs(vo) ** 2 / (2 * r_load)
    if not 0 < delivered <= 1.01 * available:
        raise SwappedPortsError(
            f"input and output look swapped (or there is no drive): {delivered:.4g} W "
            f"enters the input node against {available:.4g} W available; pass the "
            f"amplifier input node as v_in and the node across the load as v_out")
    return {"available_w": available, "delivered_w": float(delivered), "output_w": output,
            "v_in": vi, "v_out": vo, "v_source": vs}


def pae_pct(output_w, delivered_w, supply_w):
    """Power-added efficiency in percent, 100 (Pout - Pin) / Pdc."""
    if not supply_w > 0:
        raise ValueError(f"supply power must be positive, got {supply_w} W")
    return 100.0 * (output_w - delivered_w) / supply_w


def supply_power_w(t, vdd, i_supply, f0, cycles=10):
    """Mean of vdd * i over the measurement window (i positive into the circuit)."""
    p = np.asarray(vdd, dtype=float) * np.asarray(i_supply, dtype=float)
    _, p_w = window(t, p, f0, cycles)
    return float(np.mean(p_w))
