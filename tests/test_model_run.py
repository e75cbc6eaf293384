"""Tests of nyameas.model_run: a run from a relative work folder, and inputs that must fail."""
import os
from pathlib import Path

import pytest

from nyameas import model_run

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"

def test_relative_workdir(tmp_path, monkeypatch):
    # vvp runs inside the work folder: a relative folder must still find its parameter and output files
    monkeypatch.chdir(tmp_path)
    bits, xd0 = model_run.run_model(model_run.read_params(str(NOMINAL)), "rel/out.txt", accel_g=2.0,
                                    samples=50, skip=0, noise=False, seed=1, workdir="rel")
    assert len(bits) == 50 and len(xd0) == 50
    assert os.path.isfile(tmp_path / "rel" / "out.txt")
    # +2 g: x/d0 positive, more ones than zeros once the loop has started
    assert xd0[-1] > 0 and bits[10:].mean() > 0.5


def test_unknown_parameter_fails(tmp_path):
    params = model_run.read_params(str(NOMINAL))
    params["no_such_parameter"] = 1.0
    with pytest.raises(model_run.ModelRunError):
        model_run.run_model(params, tmp_path / "out.txt", accel_g=0.0, samples=10, workdir=tmp_path)


def test_unpaired_tone_fails(tmp_path):
    with pytest.raises(model_run.ModelRunError):
        model_run.run_model({}, tmp_path / "out.txt", tone_g=4.0, samples=10, workdir=tmp_path)
