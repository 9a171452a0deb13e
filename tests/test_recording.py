# ----------------------------------------------------------------------------
# test_recording.py: the synthetic recording's case and signals
# ----------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from ibara_column import recording
from ibara_column.model import ModelError

CASES = Path(__file__).parent / "cases"


def test_committed_case_is_the_generator_output():
    spec = importlib.util.spec_from_file_location("make_recording", CASES / "make_recording.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert json.loads((CASES / "recording.json").read_text()) == json.loads(json.dumps(generator.case()))


def test_case_reads_every_row():
    duration, width, seed, rows = recording.read_case(CASES / "recording.json")
    assert duration == 0.5 and width == 1e-3 and sorted(rows) == list(range(1, 17))
    assert rows[2][0] and rows[3][1] and not rows[1][0] and not rows[1][1]


@pytest.mark.parametrize("text", ["", "{", '{"duration_s": 0.5}', '{"duration_s": 0.5, "spike_width_s": 0.001, '
                                  '"noise_seed": 1, "rows": {"1": {"lfp": [], "spikes": []}}}'])
def test_case_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "case.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        recording.read_case(path)
    with pytest.raises(ModelError):
        recording.read_case(tmp_path / "missing.json")


def test_spike_is_negative_first_with_unit_peak():
    t = np.linspace(0, 1e-3, 1001)
    shape = recording.spike(t, 1e-3)
    assert shape.min() == pytest.approx(-1.0, abs=1e-4)
    assert t[np.argmin(shape)] == pytest.approx(0.2e-3, abs=2e-6)
    assert shape.max() == pytest.approx(0.4, abs=1e-4)
    assert recording.spike(np.array([-1e-4, 1.1e-3]), 1e-3).tolist() == [0.0, 0.0]


def test_source_adds_lfp_and_spikes_in_volts():
    t = np.array([0.25e-3, 0.2e-3 + 0.01])
    wave = recording.source(t, [(1e3, 100.0, 0.0)], [(0.01, 50.0)], 1e-3)
    assert wave[0] == pytest.approx(100e-6)
    assert wave[1] == pytest.approx(100e-6 * np.sin(2 * np.pi * 1e3 * t[1]) - 50e-6, abs=1e-9)
