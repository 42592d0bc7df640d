import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import core, tester  # noqa: E402

KNOWN = [(0b00000, 16), (0b10000, 0), (0b01111, 31), (0b11111, 15), (0b00001, 17), (0b01000, 24)]


@pytest.mark.parametrize("pins, code", KNOWN)
def test_tap_from_pins(pins, code):
    assert core.tap_code(pins) == code


@pytest.mark.parametrize("pins, code", KNOWN)
def test_pins_from_tap(pins, code):
    assert core.pin_word(code) == pins


@pytest.mark.parametrize("code, text", [(16, "00000"), (0, "10000"), (31, "01111"), (15, "11111")])
def test_pin_text_has_trim4_first(code, text):
    assert core.pin_text(code) == text


def test_every_code_goes_there_and_back():
    codes = list(range(core.CODES))
    assert sorted(core.pin_word(code) for code in codes) == codes
    assert all(core.tap_code(core.pin_word(code)) == code for code in codes)
    assert core.tap_code(np.int64(16)) == 0


def test_tester_reads_at_pins_10000():
    assert core.pin_text(tester.READ_CODE) == "10000"


@pytest.mark.parametrize("value", [-1, 32, 48, 16.0, 0.5, "10000", None, True, float("nan")])
def test_garbled_word_fails(value):
    with pytest.raises(core.CodeError):
        core.tap_code(value)
    with pytest.raises(core.CodeError):
        core.pin_word(value)
