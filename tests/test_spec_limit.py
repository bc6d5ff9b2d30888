"""The specification's bounds as the overdrive scripts read them."""
import pytest

from moiety.pa import spec_limit


def test_reads_the_drain_gate_bound():
    print("vdg_peak max from signoff/pa.toml's limits")
    assert spec_limit("vdg_peak", "max") == 1.5
    assert spec_limit("gain", "min") == 16


def test_missing_row_or_bound_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spec_limit("vdg_peak", "min")
    with pytest.raises(RuntimeError):
        spec_limit("no_such_row", "max")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "vdg_peak"\nmax = 1.5\n\n[[spec]]\nname = "vdg_peak"\nmax = 1.4\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    with pytest.raises(RuntimeError):
        spec_limit("vdg_peak", "max", config)
