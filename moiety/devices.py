"""Peak terminal voltages of transistors, and the most stressed one."""
import numpy as np

FIGURES = ("vdg", "vds", "vgs")


def peaks(waves):
    """Per device, the largest |vd - vg|, |vd - vs| and |vg - vs| over the record."""
    out = {}
    for name, w in waves.items():
        d, g, s = (np.asarray(w[k], dtype=float) for k in ("d", "g", "s"))
        if d.size == 0 or not d.shape == g.shape == s.shape:
            raise ValueError(f"{name}: d, g and s must be non-empty and of equal length")
        out[name] = {"vdg": float(np.max(np.abs(d - g))),
                     "vds": float(np.max(np.abs(d - s))),
                     "vgs": float(np.max(np.abs(g - s)))}
    return out


def worst(peaks, figure="vdg"):
    """(device, value) with the largest figure; ties go to the alphabetically first name."""
    if figure not in FIGURES:
        raise ValueError(f"unknown figure {figure!r}; one of {', '.join(FIGURES)}")
    if not peaks:
        raise ValueError("no devices to compare")
    values = {name: p[figure] for name, p in peaks.items()}
    bad = sorted(name for name, v in values.items() if not np.isfinite(v))
    if bad:
        raise ValueError(f"{figure} is not a finite number for {', '.join(bad)}")
    name = min(values, key=lambda n: (-values[n], n))
    return name, values[name]
