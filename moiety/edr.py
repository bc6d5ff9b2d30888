"""EDR pi/4-DQPSK drive through the amplifier model."""
import json
import numbers

import numpy as np
from scipy.optimize import brentq
from scipy.signal import max_len_seq, upfirdn, welch

from moiety import supply
from moiety.rapp import R0, Rapp, power_dbm

SYMBOL_RATE = 1e6
ROLL_OFF = 0.4
SPAN = 16           # symbols under each root-raised-cosine filter, and skipped at each end
OVERSAMPLING = 32   # samples a symbol; the 3 MHz band takes aliases only from 28.5 MHz out
PRBS_ORDER = 15
RESOLUTION = 10e3   # Welch bin spacing, Hz (Hann window, half overlap)
BAND = 1e6

ACP_LIMITS_DBM = {2: -20.0, 3: -40.0}
DEVM_LIMIT_PCT = 20.0

# Gray-coded phase step of each bit pair (b0, b1)
PHASE_STEPS = {(0, 0): np.pi / 4, (0, 1): 3 * np.pi / 4, (1, 1): -3 * np.pi / 4, (1, 0): -np.pi / 4}


def phase_steps():
    """Transmitted phase step of every symbol, two bits of one PRBS15 period each."""
    bits, _ = max_len_seq(PRBS_ORDER, state=np.ones(PRBS_ORDER, dtype=np.int8))
    pairs = bits[: bits.size // 2 * 2].reshape(-1, 2)
    return np.array([PHASE_STEPS[tuple(pair)] for pair in pairs])


def symbols():
    """Unit symbols s_k = s_(k-1) exp(j dphi_k), starting from s_(-1) = 1."""
    return np.exp(1j * np.cumsum(phase_steps()))


def rrc(span=SPAN, oversampling=OVERSAMPLING, roll_off=ROLL_OFF):
    """Root-raised-cosine taps over span symbols, scaled to unit energy."""
    t = np.arange(-span * oversampling // 2, span * oversampling // 2 + 1) / oversampling
    b = roll_off
    with np.errstate(divide="ignore", invalid="ignore"):
        h = ((np.sin(np.pi * t * (1 - b)) + 4 * b * t * np.cos(np.pi * t * (1 + b)))
             / (np.pi * t * (1 - (4 * b * t) ** 2)))

    # fill in the two removable singularities, which an oversampling of 32 hits at t = +-0.625
    h[np.isclose(t, 0)] = 1 - b + 4 * b / np.pi
    h[np.isclose(np.abs(t), 1 / (4 * b))] = (b / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * b))
                                                              + (1 - 2 / np.pi) * np.cos(np.pi / (4 * b))))
    return h / np.sqrt(np.sum(h ** 2))


def steady(count, oversampling=OVERSAMPLING):
    """Samples of the transmitted envelope from symbol SPAN to symbol count - SPAN."""
    delay = SPAN * oversampling // 2
    return slice(SPAN * oversampling + delay, (count - SPAN) * oversampling + delay)


def _level(input_dbm):
    if isinstance(input_dbm, bool) or not isinstance(input_dbm, numbers.Real):
        raise ValueError(f"input level must be a number in dBm, got {input_dbm!r}")
    if not np.isfinite(input_dbm):
        raise ValueError(f"input level must be finite, got {input_dbm!r}")
    return float(input_dbm)


def envelope(input_dbm, oversampling=OVERSAMPLING):
    """Complex input envelope in peak volts, at an average available power of input_dbm in R0.

    The average, mean |x|^2 / (2 R0), is taken over the steady part only.
    """
    level = _level(input_dbm)
    s = symbols()
    x = upfirdn(rrc(oversampling=oversampling), s, up=oversampling)
    power_w = np.mean(np.abs(x[steady(s.size, oversampling)]) ** 2) / (2 * R0)
    return x * np.sqrt(1e-3 * 10 ** (level / 10) / power_w)


def spectrum(x, oversampling=OVERSAMPLING):
    """Offset (Hz) and two-sided power density (W/Hz in R0) of a complex envelope."""
    rate = SYMBOL_RATE * oversampling

    # keep the mean, which in an envelope is carrier power and no offset to remove
    offset, density = welch(x, fs=rate, window="hann", nperseg=int(round(rate / RESOLUTION)),
                            return_onesided=False, detrend=False, scaling="density")
    return np.fft.fftshift(offset), np.fft.fftshift(density) / (2 * R0)


def band_dbm(offset, density, centre, width=BAND):
    """Power in a band [centre - width/2, centre + width/2), counted in whole bins."""
    step = offset[1] - offset[0]
    index = np.round(offset / step).astype(int)
    low, high = round((centre - width / 2) / step), round((centre + width / 2) / step)
    inside = (index >= low) & (index < high)
    return float(power_dbm(np.sqrt(2 * R0 * np.sum(density[inside]) * step)))


def devm(received, sent, steps):
    """RMS differential error vector magnitude of received symbols.

    The received symbols Z_k are the matched-filter output at the symbol centres, divided by the
    least-squares complex gain against the sent symbols. With dphi_k the transmitted phase step,
    E_k = Z_k - Z_(k-1) exp(j dphi_k) and RMS DEVM = sqrt(sum |E_k|^2 / sum |Z_k|^2), both sums
    over the same k, as in the modulation accuracy test of the Bluetooth Core Specification. That
    test also removes frequency and timing offsets, which a memoryless model does not make.
    """
    z = received / (np.vdot(sent, received) / np.vdot(sent, sent))
    error = z[1:] - z[:-1] * np.exp(1j * steps[1:])
    return float(np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(z[1:]) ** 2)))


def run(model, input_dbm, oversampling=OVERSAMPLING):
    """Output power, adjacent-channel power and RMS DEVM of the EDR drive through a Rapp model."""
    if not isinstance(model, Rapp):
        raise TypeError(f"model must be a Rapp model, got {type(model).__name__}")
    level = _level(input_dbm)

    # drive the model
    steps, sent = phase_steps(), symbols()
    x = envelope(level, oversampling)
    y = model(x)
    if not np.all(np.isfinite(y)):
        raise ValueError(f"the model gives a non-finite output at {level} dBm")
    kept = steady(sent.size, oversampling)

    # output power and spectrum
    pout = float(power_dbm(np.sqrt(np.mean(np.abs(y[kept]) ** 2))))
    offset, density = spectrum(y[kept], oversampling)
    acp = {mhz: max(band_dbm(offset, density, sign * mhz * 1e6) for sign in (-1, 1))
           for mhz in ACP_LIMITS_DBM}

    # receive at the symbol centres, which two filter delays (SPAN symbols) move
    received = upfirdn(rrc(oversampling=oversampling), y, down=oversampling)[SPAN:SPAN + sent.size]
    inner = slice(SPAN, sent.size - SPAN)
    devm_pct = 100 * devm(received[inner], sent[inner], steps[inner])

    return {
        "pin_dbm": level,
        "pout_dbm": pout,
        "acp_2mhz_dbm": acp[2],
        "acp_3mhz_dbm": acp[3],
        "devm_pct": devm_pct,
        "offset_mhz": offset / 1e6,
        "psd_dbm_per_mhz": 10 * np.log10(density * 1e6 / 1e-3),
        "resolution_mhz": (offset[1] - offset[0]) / 1e6,
    }


def average_pae(model, curve, vdd, input_dbm, oversampling=OVERSAMPLING):
    """Average PAE and supply current of the EDR drive at input_dbm, over the steady part."""
    x = envelope(_level(input_dbm), oversampling)[steady(symbols().size, oversampling)]
    return supply.average_pae(model, curve, vdd, x)


def output_dbm(model, input_dbm, oversampling=OVERSAMPLING):
    """Average output power of the EDR drive at input_dbm, over the steady part."""
    x = envelope(_level(input_dbm), oversampling)[steady(symbols().size, oversampling)]
    return float(power_dbm(np.sqrt(np.mean(np.abs(model(x)) ** 2))))


SEARCH_STEPS = 60
SEARCH_TOLERANCE_DB = 1e-3


def input_for_output(model, target_dbm, low_dbm, high_dbm, oversampling=OVERSAMPLING):
    """Average input (dBm) at which the EDR drive gives target_dbm of average output.

    The search is bounded by low_dbm and high_dbm, which must bracket the target, and by SEARCH_STEPS.
    """
    target = _level(target_dbm)
    x0 = envelope(0.0, oversampling)[steady(symbols().size, oversampling)]

    def excess(level):
        y = model(x0 * 10 ** (level / 20))
        return float(power_dbm(np.sqrt(np.mean(np.abs(y) ** 2)))) - target

    low, high = _level(low_dbm), _level(high_dbm)
    if not excess(low) <= 0 <= excess(high):
        raise ValueError(f"{target} dBm of average output lies outside inputs of {low} to {high} dBm")
    level, result = brentq(excess, low, high, xtol=SEARCH_TOLERANCE_DB, maxiter=SEARCH_STEPS, full_output=True,
                           disp=False)
    if not result.converged:
        raise ValueError(f"no input within {SEARCH_TOLERANCE_DB} dB gives {target} dBm in {SEARCH_STEPS} steps")
    return float(level)


def misses(result):
    """Names of the limits that a run() result misses; a non-finite figure misses its limit."""
    checks = [("acp_2mhz", result["acp_2mhz_dbm"] <= ACP_LIMITS_DBM[2]),
              ("acp_3mhz", result["acp_3mhz_dbm"] <= ACP_LIMITS_DBM[3]),
              ("devm", result["devm_pct"] <= DEVM_LIMIT_PCT)]
    return [name for name, met in checks if not met]


MODEL_KEYS = ("corner", "gain", "v_sat", "p", "alpha", "beta", "gain_db", "sat_dbm", "p1db_dbm",
              "transistor_p1db_dbm", "p1db_error_db", "sweep")
SWEEP_KEYS = ("pin_dbm", "pout_dbm", "phase_deg")
MODEL_TOLERANCE_DB = 0.01


def load_model(path, corner=None):
    """The Rapp model and the whole record of a model bench's model.json.

    A missing file or key, a value that is not a finite number, another corner, or figures that
    disagree with the parameters beside them fail the read.
    """
    with open(path) as handle:
        record = json.load(handle)
    if not isinstance(record, dict):
        raise ValueError(f"{path}: expected an object, got {type(record).__name__}")
    missing = [key for key in MODEL_KEYS if key not in record]
    missing += [f"sweep.{key}" for key in SWEEP_KEYS if key not in record.get("sweep", {})]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if corner is not None and record["corner"] != corner:
        raise ValueError(f"{path}: holds corner {record['corner']!r}, not {corner!r}")

    # every figure must be a finite number
    numbers = {}
    for key in MODEL_KEYS[1:-1]:
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"{path}: {key} is not a finite number: {value!r}")
        numbers[key] = float(value)
    for key in SWEEP_KEYS:
        values = np.asarray(record["sweep"][key], dtype=float)
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: sweep.{key} is not a list of finite numbers")

    # the figures must follow from the parameters
    model = Rapp(*(numbers[key] for key in ("gain", "v_sat", "p", "alpha", "beta")))
    derived = {"gain_db": model.gain_db, "sat_dbm": model.sat_dbm, "p1db_dbm": model.p1db_dbm(),
               "p1db_error_db": model.p1db_dbm() - numbers["transistor_p1db_dbm"]}
    for key, value in derived.items():
        if abs(value - numbers[key]) > MODEL_TOLERANCE_DB:
            raise ValueError(f"{path}: {key} is {numbers[key]}, but the parameters give {value:.4f}")
    return model, record


SLIDE_KEYS = ("pin_dbm", "pout_dbm", "phase_deg", "idd_ma", "pae_pct")


def load_sweep(path, corner=None):
    """The sweep of a slide bench's slide.json, as a dict of arrays one entry a level.

    A missing file or key, another corner, lists of unequal length or a value that is not a finite
    number fail the read.
    """
    with open(path) as handle:
        record = json.load(handle)
    if not isinstance(record, dict) or not isinstance(record.get("sweep"), dict):
        raise ValueError(f"{path}: expected an object with a sweep")
    if "corner" not in record:
        raise ValueError(f"{path}: missing corner")
    if corner is not None and record["corner"] != corner:
        raise ValueError(f"{path}: holds corner {record['corner']!r}, not {corner!r}")
    missing = [f"sweep.{key}" for key in SLIDE_KEYS if key not in record["sweep"]]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")

    # every level must carry every figure
    sweep = {}
    for key in SLIDE_KEYS:
        try:
            values = np.asarray(record["sweep"][key], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{path}: sweep.{key} is not a list of numbers") from None
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: sweep.{key} is not a list of finite numbers")
        sweep[key] = values
    sizes = {values.size for values in sweep.values()}
    if len(sizes) != 1:
        raise ValueError(f"{path}: the sweep's lists differ in length ({sorted(sizes)})")
    return sweep
