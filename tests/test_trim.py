# -----------------------------------------------------------------------------
# test_trim.py  Trim routine against a model tester and bad records
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from akeso.trim import (HS, LS, NOMINAL_CODE, STEP_CODES, RampRecord, RecordError, Tester,
                        Trimmer, TrimError, dac_steps, hysteresis_mv, offset_mv, search,
                        trip_points)

VDD = 5.0


# -----------------------------------------------------------------------------
# Model tester
# -----------------------------------------------------------------------------

class ModelTester(Tester):
    """Comparator with a linear DAC, a random offset and hysteresis, all in mV."""

    def __init__(self, random_mv, step_mv=4.0, hysteresis=9.0, hs_mv=-2.5, points=600,
                 bit_mv=None):
        self.random_mv = random_mv
        self.step_mv = step_mv
        self.bit_mv = bit_mv
        self.hysteresis = hysteresis
        self.hs_mv = hs_mv
        self.points = points
        self.code = None
        self.vref = None
        self.comparator = None
        self.ramps = 0

    def set_code(self, code):
        assert code in range(16)
        self.code = code

    def apply_vref(self, volts):
        self.vref = volts

    def select(self, comparator):
        self.comparator = comparator

    def offset(self, code):
        if self.comparator == HS:
            return self.hs_mv
        if self.bit_mv is not None:
            return self.random_mv + sum(w for bit, w in enumerate(self.bit_mv) if code >> bit & 1)
        return self.random_mv + self.step_mv * code

    def ramp(self, low, high):
        self.ramps += 1
        centre = self.vref + self.offset(self.code) / 1000
        half = self.hysteresis / 2000
        atest = np.concatenate([np.linspace(low, high, self.points),
                                np.linspace(high, low, self.points)[1:]])
        state, tout = False, []
        for value in atest:
            if not state and value > centre + half:
                state = True
            elif state and value < centre - half:
                state = False
            tout.append(VDD if state else 0.0)
        return RampRecord(atest, np.array(tout), VDD / 2)


def best_code(tester):
    tester.select(LS)
    return min(range(16), key=lambda code: (abs(tester.offset(code) - 40.0), code))


def ramp_record(rising=0.95, falling=0.94, low=0.85, high=1.05, points=201):
    up = np.linspace(low, high, points)
    down = up[::-1][1:]
    tout = np.concatenate([np.where(up > rising, VDD, 0.0), np.where(down > falling, VDD, 0.0)])
    return RampRecord(np.concatenate([up, down]), tout, VDD / 2)


# -----------------------------------------------------------------------------
# Trip points, offset and hysteresis
# -----------------------------------------------------------------------------

def test_trip_points_known_record():
    rising, falling = trip_points(ramp_record(0.9512, 0.9397))
    assert rising == pytest.approx(0.9512, abs=1e-3)
    assert falling == pytest.approx(0.9397, abs=1e-3)
    assert rising > falling


def test_offset_and_hysteresis_signs():
    assert offset_mv(0.945, 0.935, 0.9) == pytest.approx(40.0)
    assert offset_mv(0.865, 0.855, 0.9) == pytest.approx(-40.0)
    assert hysteresis_mv(0.945, 0.935) == pytest.approx(10.0)


def test_edges_are_not_swapped():
    rising, falling = trip_points(ramp_record(0.96, 0.92))
    assert hysteresis_mv(rising, falling) == pytest.approx(40.0, abs=2.0)


# -----------------------------------------------------------------------------
# Garbled records
# -----------------------------------------------------------------------------

def garbled():
    good = ramp_record()
    atest, tout = good.atest.copy(), good.tout.copy()
    cases = {"missing": None,
             "empty": RampRecord(np.array([]), np.array([]), VDD / 2),
             "rising half only": RampRecord(atest[:201], tout[:201], VDD / 2),
             "cut before return": RampRecord(atest[:300], tout[:300], VDD / 2),
             "unequal lengths": RampRecord(atest, tout[:-5], VDD / 2),
             "never crossing low": RampRecord(atest, np.zeros_like(tout), VDD / 2),
             "never crossing high": RampRecord(atest, np.full_like(tout, VDD), VDD / 2),
             "nan threshold": RampRecord(atest, tout, float("nan"))}

    dip = atest.copy()
    dip[50:60] -= 0.05
    cases["dip in rising ramp"] = RampRecord(dip, tout, VDD / 2)

    shuffled = np.random.default_rng(3).permutation(atest.size)
    cases["shuffled"] = RampRecord(atest[shuffled], tout[shuffled], VDD / 2)

    for name, index in (("nan in atest", 0), ("nan in tout", 1)):
        arrays = [atest.copy(), tout.copy()]
        arrays[index][120] = np.nan
        cases[name] = RampRecord(arrays[0], arrays[1], VDD / 2)
    return cases


@pytest.mark.parametrize("name", sorted(garbled()))
def test_garbled_record_fails(name):
    with pytest.raises(RecordError):
        trip_points(garbled()[name])


# -----------------------------------------------------------------------------
# Code search
# -----------------------------------------------------------------------------

RANDOM_OFFSETS = [-13.7, -7.1, -2.2, 0.0, 1.9, 5.3, 9.4, 14.1, 18.6]


@pytest.mark.parametrize("random_mv", RANDOM_OFFSETS)
def test_trim_finds_the_nearest_code(random_mv):
    tester = ModelTester(random_mv)
    result = Trimmer(tester).trim()
    assert result.code == best_code(tester)
    assert result.offset_untrimmed_mv == pytest.approx(40.0 + random_mv, abs=0.3)
    assert result.offset_trimmed_mv == pytest.approx(tester.offset(result.code), abs=0.3)
    assert abs(result.offset_trimmed_mv - 40.0) <= 2.3
    assert result.hysteresis_mv == pytest.approx(9.0, abs=0.3)
    # a linear DAC is predicted exactly: code 10, the guess and one neighbour
    assert tester.ramps <= 3


@pytest.mark.parametrize("step_mv", [2.0, 3.0, 6.0, 8.0])
def test_search_does_not_rely_on_the_nominal_step(step_mv):
    tester = ModelTester(4.4, step_mv=step_mv)
    assert Trimmer(tester).trim().code == best_code(tester)


@pytest.mark.parametrize("random_mv, code", [(-45.0, 15), (50.0, 0)])
def test_search_stops_at_the_range_end(random_mv, code):
    assert Trimmer(ModelTester(random_mv)).trim().code == code


def test_search_picks_the_nearer_of_two_codes():
    offsets = {code: 4.0 * code + 1.5 for code in range(16)}
    code, measured = search(lambda c: offsets[c])
    assert code == 10
    assert measured[NOMINAL_CODE] == 41.5


@pytest.mark.parametrize("hs_mv", [-45.0, 45.0])
def test_hs_offset_far_from_zero_either_side(hs_mv):
    # a 15 mV hysteresis puts one trip point 52.5 mV from VREF
    tester = ModelTester(3.0, hysteresis=15.0, hs_mv=hs_mv)
    offset, hysteresis = Trimmer(tester).measure(HS, NOMINAL_CODE)
    assert offset == pytest.approx(hs_mv, abs=0.4)
    assert hysteresis == pytest.approx(15.0, abs=0.4)


def test_hs_offset_ignores_the_code():
    tester = ModelTester(3.0, hs_mv=-2.5)
    trimmer = Trimmer(tester)
    for code in (0, 15):
        offset, hysteresis = trimmer.measure(HS, code)
        assert offset == pytest.approx(-2.5, abs=0.3)
        assert hysteresis == pytest.approx(9.0, abs=0.3)


# -----------------------------------------------------------------------------
# DAC step
# -----------------------------------------------------------------------------

def bit_offsets(zero_mv, bit_mv):
    return {code: zero_mv + sum(w for bit, w in enumerate(bit_mv) if code >> bit & 1)
            for code in range(16)}


def test_dac_steps_of_a_linear_dac():
    steps = dac_steps({code: 0.43 + 4.63 * code for code in range(16)})
    for name in ("full", "bit0", "bit1", "bit2", "bit3", "low", "high"):
        assert steps[name] == pytest.approx(4.63)


def test_dac_steps_read_each_bit_alone():
    steps = dac_steps(bit_offsets(1.0, (4.1, 8.6, 15.2, 33.6)))
    assert steps["full"] == pytest.approx(61.5 / 15)
    assert [steps[f"bit{bit}"] for bit in range(4)] == pytest.approx([4.1, 4.3, 3.8, 4.2])
    assert steps["low"] == pytest.approx(3.8)
    assert steps["high"] == pytest.approx(4.3)


def test_dac_steps_low_and_high_in_either_order():
    first = dac_steps(bit_offsets(0.0, (3.7, 8.0, 16.0, 36.0)))
    second = dac_steps(bit_offsets(0.0, (4.5, 8.0, 16.0, 30.0)))
    assert (first["low"], first["high"]) == pytest.approx((3.7, 4.5))
    assert (second["low"], second["high"]) == pytest.approx((3.75, 4.5))


def test_dac_steps_keep_the_sign():
    steps = dac_steps({code: 60.0 - 4.0 * code for code in range(16)})
    assert steps["high"] == pytest.approx(-4.0)


@pytest.mark.parametrize("drop", STEP_CODES)
def test_dac_steps_missing_code_fails(drop):
    offsets = {code: 4.0 * code for code in range(16)}
    del offsets[drop]
    with pytest.raises(TrimError):
        dac_steps(offsets)


def test_dac_steps_nan_fails():
    offsets = {code: 4.0 * code for code in range(16)}
    offsets[4] = float("nan")
    with pytest.raises(TrimError):
        dac_steps(offsets)


@pytest.mark.parametrize("step_mv", [4.0, 4.63, 8.0])
def test_step_offsets_on_the_model_tester(step_mv):
    tester = ModelTester(0.43, step_mv=step_mv)
    trimmer = Trimmer(tester)
    result = trimmer.trim()
    searched = tester.ramps
    offsets = trimmer.step_offsets(result.offsets)
    assert set(STEP_CODES) <= set(offsets)
    assert dac_steps(offsets)["full"] == pytest.approx(step_mv, abs=0.05)
    assert tester.ramps - searched == len(set(STEP_CODES) - set(result.offsets))


def test_step_offsets_of_unequal_bits():
    tester = ModelTester(-3.0, bit_mv=(4.6, 8.2, 16.4, 31.0))
    trimmer = Trimmer(tester)
    offsets = trimmer.step_offsets(trimmer.trim().offsets)
    steps = dac_steps(offsets)
    assert steps["bit0"] == pytest.approx(4.6, abs=0.05)
    assert steps["bit3"] == pytest.approx(31.0 / 8, abs=0.05)
