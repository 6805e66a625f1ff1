"""Bad spec input: a missing key, a wrong unit, an off-grid value, a value
outside its bounds, a kit other than ihp-sg13g2 (the made-up name nokit).
Each gets an error naming the file and the key, a non-zero exit, and no
output written or overwritten."""
import os
import subprocess
import sys

import pytest

from faults import copy_repo
from nodebridge import spec as specmod

CASES = [  # (file, old text, new text, key named in the error)
    ("spec/slice.toml", 'height = "7.56 um"', "", "slice.height"),
    ("spec/slice.toml", 'height = "7.56 um"', 'height = "7.56 mm"', "slice.height"),
    ("spec/slice.toml", 'width_grid = "0.48 um"', 'width_grid = "0.483 um"', "slice.width_grid"),
    ("spec/supply.toml", 'tail_current = "400 uA"', 'tail_current = "400 uV"', "cml.tail_current"),
    ("spec/supply.toml", 'bvceo = "1.40 V"', "", "limits.bvceo"),
    ("spec/supply.toml", 'kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ("spec/bounds.toml", 'kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ("spec/slice.toml", 'kit = "ihp-sg13g2"', "", "kit"),
    ("cells/cml_buf_x1/cell.toml", 'l = "0.60 um"', 'l = "12.00 um"', "devices.MT.l"),
    ("cells/cml_buf_x1/cell.toml", 'w = "0.50 um"\nl = "1.20 um"', 'w = "0.50 um"\nl = "1.203 um"', "devices.RL1.l"),
    ("cells/cml_buf_x1/cell.toml", 'w = "24.00 um"', 'w = "24.00 V"', "devices.MT.w"),
]


@pytest.mark.parametrize("case", CASES, ids=lambda c: f"{c[0]}:{c[3]}:{c[2][:14] or 'missing'}")
def test_bad_input_is_refused(case, tmp_path):
    path, old, new, key = case
    copy = copy_repo(tmp_path / "repo")
    f = copy / path
    text = f.read_text()
    assert old in text, f"case no longer applies to {path}"
    f.write_text(text.replace(old, new, 1))
    out = tmp_path / "out"
    sentinel = out / "cml_buf_x1" / "sentinel.txt"
    sentinel.parent.mkdir(parents=True)
    sentinel.write_text("old output\n")
    env = dict(os.environ, PYTHONPATH=str(copy))
    p = subprocess.run([sys.executable, "-m", "nodebridge.build", "--out", str(out)], cwd=copy,
                       env=env, capture_output=True, text=True)
    assert p.returncode == 2, p.stderr
    assert path.split("/")[-1] in p.stderr and f"'{key}'" in p.stderr, p.stderr
    assert sorted(x.name for x in out.rglob("*")) == ["cml_buf_x1", "sentinel.txt"]
    assert sentinel.read_text() == "old output\n"


def test_good_spec_loads():
    s = specmod.load_spec()
    assert s["slice"]["slice"]["height"] == 7.56
    assert s["supply"]["corners"]["slow"]["temp"] == 125.0


def test_quantity_units():
    q = specmod.quantity
    assert q("400 uA", "current", "f", "k") == pytest.approx(4e-4)
    assert q("300 mV", "voltage", "f", "k") == pytest.approx(0.3)
    assert q("7.56 um", "length", "f", "k") == 7.56
    for bad in ("7.56", "7.56 nm", "um 7.56", 7.56):
        with pytest.raises(specmod.SpecError):
            q(bad, "length", "f", "k")


def test_steering_limit():
    assert specmod.steering_limit(125.0) == pytest.approx(0.15766, abs=5e-5)
    assert specmod.steering_limit(27.0) == pytest.approx(0.11886, abs=5e-5)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(specmod.SpecError):
        specmod.kit_dir()
