"""Tests of the timed model model/lewlock_ilfd.sv in Icarus (iverilog -g2012), with the fixed
test parameters tests/cases/model_params.svh and model_tables.svh (synthetic Adler tables,
written by tests/cases/make_model_cases.py) copied first on the include path as
lewlock_params.svh and lewlock_tables.svh. A missing iverilog or vvp fails these tests; it
never skips them.

- tests/tb_model_checks.sv: power-down, wake-up, lock, free-running frequency, code change,
  invalid control patterns and injection inputs (four $error reports expected), outputs after
  an error.
- model/tb_width.sv: the width that the model bench takes from the model, against the lock
  range that the Adler tables give exactly, f_inj = 2 f0 (1 +- H) with H = H_LIN_10 a / A10:
  the model linearised is Adler's law with H = g1 / (4 w C_s)."""

import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
MODEL = os.path.join(ROOT, "model", "lewlock_ilfd.sv")


def params(path):
    """The test parameters as numbers."""
    out = {}
    with open(path) as fh:
        for ln in fh:
            m = re.match(r"\s*localparam (?:real|int) +(\w+)\s*=\s*([-+0-9.eE]+);", ln)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


@pytest.fixture(scope="module")
def incdir(tmp_path_factory):
    d = tmp_path_factory.mktemp("model")
    shutil.copyfile(os.path.join(HERE, "cases", "model_params.svh"), str(d / "lewlock_params.svh"))
    shutil.copyfile(os.path.join(HERE, "cases", "model_tables.svh"), str(d / "lewlock_tables.svh"))
    return d


def build_and_run(incdir, tb, *plusargs):
    vvp = str(incdir / (os.path.basename(tb) + ".vvp"))
    c = subprocess.run(["iverilog", "-g2012", "-I", str(incdir), "-o", vvp, MODEL, tb],
                       capture_output=True, text=True)
    assert c.returncode == 0 and not c.stderr.strip(), c.stdout + c.stderr
    r = subprocess.run(["vvp", "-n", vvp] + list(plusargs), capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout + r.stderr


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def test_model_checks(incdir):
    log = build_and_run(incdir, os.path.join(HERE, "tb_model_checks.sv"))
    assert figures(log).get("checks_failed") == 0, log
    errors = [ln for ln in log.splitlines() if ln.startswith("ERROR:")]
    assert len(errors) == 4, log
    assert "SW=010" in errors[0] and "SWB=100" in errors[1] and "ENA=x" in errors[2], log
    assert "f_inj_hz=-1" in errors[3], log


@pytest.mark.parametrize("a_inj_v", [0.2, 0.4])
def test_width_is_the_adler_range(incdir, a_inj_v):
    p = params(str(incdir / "lewlock_params.svh"))
    h = p["H_LIN_10"] * a_inj_v / 0.283
    f_lo, f_hi = 2 * p["F0_C1_HZ"] * (1 - h), 2 * p["F0_C1_HZ"] * (1 + h)
    log = build_and_run(incdir, os.path.join(ROOT, "model", "tb_width.sv"), "+code=1",
                        "+a_inj_v=%g" % a_inj_v)
    fig = figures(log)
    # the tb bisects to 1e-4 of the frequency (0.5 MHz); the lock criterion holds the model's
    # drift limit, which reads the edges about 1e-4 of f inside
    assert fig["model_f_low_ghz"] * 1e9 == pytest.approx(f_lo, rel=3e-4), log
    assert fig["model_f_high_ghz"] * 1e9 == pytest.approx(f_hi, rel=3e-4), log
    assert fig["width_model_mhz"] * 1e6 == pytest.approx(f_hi - f_lo, rel=3e-3), log
