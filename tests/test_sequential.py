# ----------------------------------------------------------------------------
# test_sequential.py  latch constraint search tests
# ----------------------------------------------------------------------------

import pytest

from char import sequential
from char.characterise import CharError


# --- bisection ---------------------------------------------------------------

def threshold(limit):
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= limit
    return passes, calls


@pytest.mark.parametrize("limit", [0.123, -0.2, 0.69])
def test_bisection_lands_within_one_step(limit):
    passes, calls = threshold(limit)
    found = sequential.bisect(passes, -0.3, 0.7, 8)
    assert limit <= found <= limit + 1.0 / 2 ** 8
    assert len(calls) == 2 + 8


def test_bisection_returns_low_end_when_it_passes():
    passes, _ = threshold(-1.0)
    assert sequential.bisect(passes, -0.3, 0.7, 8) == -0.3


def test_bisection_without_a_pass_fails():
    passes, _ = threshold(5.0)
    with pytest.raises(CharError, match="no pass"):
        sequential.bisect(passes, -0.3, 0.7, 8)


# --- trial results -----------------------------------------------------------

@pytest.mark.parametrize("final, wanted, ok", [(1.15, 1.2, True), (0.05, 1.2, False),
                                               (0.05, 0.0, True), (1.15, 0.0, False),
                                               (0.61, 1.2, True), (0.59, 1.2, False)])
def test_capture_judged_at_half_supply(final, wanted, ok):
    assert sequential.captured([f"END {final} {wanted}"], 1.2, "case") is ok


@pytest.mark.parametrize("lines", [[], ["END 1.2"], ["END x 1.2"], ["OFF 1.2 1.2"],
                                   ["END 1.2 1.2", "END 1.2 1.2"]])
def test_garbled_trial_output_fails(lines):
    with pytest.raises(CharError):
        sequential.captured(lines, 1.2, "case")


# --- trial decks -------------------------------------------------------------

LATCH = {"enable": "WL", "data": "BL", "output": "Q"}
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
PORTS = ["WL", "BL", "RWL", "RBL", "Q", "QB", "VDD", "VSS"]


def deck(kind, offset, value=1):
    return sequential.capture_deck("bf_cfgbit", "net.spice", CORNER, LATCH, {"RWL": 0}, PORTS,
                                   (kind, value, 0.05, 0.05, offset))


def times(text, source):
    line = next(line for line in text.splitlines() if line.startswith(f"V{source} "))
    values = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    return values[0::2], values[1::2]


def test_setup_trial_moves_data_offset_before_closing_edge():
    text = deck("setup", 0.1)
    enable_times, enable_levels = times(text, "WL")
    data_times, data_levels = times(text, "BL")
    close = (enable_times[1] + enable_times[2]) / 2
    change = (data_times[1] + data_times[2]) / 2
    assert close - change == pytest.approx(0.1e-9)
    assert data_levels[:3] == [0, 0, 1.2]


def test_hold_trial_moves_data_offset_after_closing_edge():
    text = deck("hold", 0.05, value=0)
    enable_times, _ = times(text, "WL")
    data_times, data_levels = times(text, "BL")
    close = (enable_times[1] + enable_times[2]) / 2
    change = (data_times[1] + data_times[2]) / 2
    assert change - close == pytest.approx(0.05e-9)
    assert data_levels[:3] == [0, 0, 1.2]


def test_pulse_narrower_than_its_edges_refused():
    with pytest.raises(CharError, match="overlapping"):
        deck("pulse", 0.05)


def test_unknown_trial_refused():
    with pytest.raises(CharError):
        deck("recovery", 0.1)
