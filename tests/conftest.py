import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import core  # noqa: E402


# A core with parameters near the model bench's fit at tt: rppd at 175 ppm/K, linear taps, no offset.
def synthetic_core():
    temperature = np.array([233.15, 398.15])

    def rppd(ohms):
        return ohms * (1 + 1.75e-4 * (temperature - core.T_NOMINAL))

    resistors = {"rtop": rppd(19384.0), "rbot": rppd(118899.0), "ra": rppd(34426.0), "rb": rppd(140877.0),
                 "r1": rppd(55153.0), "rc": rppd(788607.0)}
    taps = np.tile(np.arange(core.CODES) * 0.0314, (2, 1))
    blocks = core.Blocks(temperature, resistors, rppd(1631.0), taps, np.zeros(2))
    q1 = core.Device(eta=1.5227, offset=-0.1450, reference_vbe=0.62565, reference_current=2.2316e-7,
                     leakage=2.24e-14)
    q2 = core.Device(eta=1.5667, offset=-0.1457, reference_vbe=0.53381, reference_current=6.9523e-9,
                     leakage=1.05e-15)
    return core.CoreModel(blocks, q1, q2, q1, np.full(2, 4.13e-6), np.full(2, 4.13e-6 / 1.1), np.full(2, 1.2))


@pytest.fixture(scope="session")
def core_model():
    return synthetic_core()


@pytest.fixture(scope="session")
def model_file(tmp_path_factory, core_model):
    path = tmp_path_factory.mktemp("model") / "model.json"
    core_model.save(path)
    return path
