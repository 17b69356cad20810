# Production trim procedure tests

import numpy
import pytest

from parzel import LSB
from parzel.production import (TRIMS, TrimError, features, levels, procedure, solve_codes, stage2_codes,
                               stage2_features, stage2_step, transition)

# Trim steps of the transfer below: offsets in volts at the stage input, gains as a ratio
OFFSET_STEPS = {"os1": 1.0e-3, "osh2": 1.0e-3, "osl2": 1.0e-3, "osh3": 1.6e-3, "osl3": 1.6e-3,
                "osh4": 2.8e-3, "osl4": 2.8e-3, "osh5": 3.2e-3, "osl5": 3.2e-3}
GAIN_STEP = -0.0023


class Transfer:
    """A dual-residue converter in a few lines, with each trim as a step on its parameter.

    Each planted error is the one that the planted code cancels exactly, so a procedure
    that works returns the planted codes. Stage 1 carries its offset difference on L and
    its gain mismatch on H; stages 2 to 4 an offset on each amplifier, taken against
    their comparator's own offset; stage 2 a gain mismatch on H.
    """

    def __init__(self, planted, comparators=(0.0, 1.5e-3, -2.0e-3, 2.5e-3, 4.0e-3, -6.0e-3, 9.0e-3, -12e-3),
                 flash=(1.5e-3, -2.0e-3), extra=None):
        self.planted = planted
        self.comparators = comparators
        self.flash = flash
        self.offsets = {}
        for name, step in OFFSET_STEPS.items():
            stage = int(name[-1])
            against = self.comparators[stage - 1] if stage > 1 else 0.0
            self.offsets[name] = -planted.get(name, 0) * step - against
        self.gains = {name: -GAIN_STEP * (planted.get(name, 16) - 16) for name in ("g1", "g2")}
        for name, value in (extra or {}).items():
            self.offsets[name] += value
        self.conversions = 0

    def code(self, vin, trims):
        self.conversions += 1
        k = int(vin > -0.125 + self.flash[0]) + int(vin > 0.125 + self.flash[1])
        q_low = -0.5 + 0.25 * k
        gain_h = 1 + GAIN_STEP * (trims["g1"] - 16) + self.gains["g1"]
        high = gain_h * (vin - q_low)
        low = vin - q_low - 0.5 + self.offsets["os1"] + OFFSET_STEPS["os1"] * trims["os1"]
        code = 64 * k
        for stage in range(2, 9):
            middle = (high + low) / 2
            decision = middle > self.comparators[stage - 1]
            code += int(decision) << (8 - stage)
            if stage == 8:
                break
            upper, lower = (middle, low) if decision else (high, middle)
            offset_h = offset_l = 0.0
            if stage <= 5:
                offset_h = self.offsets[f"osh{stage}"] + OFFSET_STEPS[f"osh{stage}"] * trims[f"osh{stage}"]
                offset_l = self.offsets[f"osl{stage}"] + OFFSET_STEPS[f"osl{stage}"] * trims[f"osl{stage}"]
            gain = 2.0 * (1 + GAIN_STEP * (trims["g2"] - 16) + self.gains["g2"]) if stage == 2 else 2.0
            high, low = gain * (upper + offset_h), 2.0 * (lower + offset_l)
        return max(0, min(255, code))


def start_codes():
    return {trim.name: trim.start for trim in TRIMS}


def test_transition_of_a_known_transfer():
    transfer = Transfer({})
    trims = start_codes()
    # code 128 starts where M reaches the stage-2 comparator's 1.5 mV, and 192 a quarter of full scale later
    assert transition(transfer, trims, 128) == pytest.approx(1.5e-3, abs=1e-5)
    assert transition(transfer, trims, 192) == pytest.approx(0.2515, abs=1e-5)
    with pytest.raises(TrimError):
        transition(transfer, trims, 300)


@pytest.mark.parametrize("sign", [1, -1])
def test_procedure_finds_planted_codes_of_either_sign(sign):
    planted = {"os1": 5 * sign, "g1": 16 + 3 * sign, "osh2": -4 * sign, "osl2": 6 * sign, "g2": 16 - 4 * sign,
               "osh3": 3 * sign, "osl3": -5 * sign, "osh4": -2 * sign, "osl4": 4 * sign, "osh5": 3 * sign,
               "osl5": -2 * sign}
    print(f"planted {planted}")
    codes, residual = procedure(Transfer(planted))
    for name, value in planted.items():
        assert abs(codes[name] - value) <= 1, (name, codes[name], value)


def test_procedure_keeps_a_perfect_die_at_its_start_codes():
    codes, _ = procedure(Transfer({}))
    for trim in TRIMS:
        assert abs(codes[trim.name] - trim.start) <= 1, trim.name


def test_offset_beyond_the_range_names_the_trim():
    # stage 3's H offset needs 22 codes, beyond 15
    transfer = Transfer({}, extra={"osh3": -22 * OFFSET_STEPS["osh3"]})
    with pytest.raises(TrimError, match="osh3"):
        procedure(transfer)


def test_swapped_sign_of_a_trim_still_converges():
    # the procedure probes its own steps, so a trim wired the other way round is still found
    class Swapped(Transfer):
        def code(self, vin, trims):
            flipped = dict(trims, osl2=-trims["osl2"])
            return super().code(vin, flipped)

    codes, _ = procedure(Swapped({"osl2": 5}))
    assert abs(codes["osl2"] + 5) <= 1


def test_dead_trim_is_named():
    class Dead(Transfer):
        def code(self, vin, trims):
            return super().code(vin, dict(trims, osh4=0))

    with pytest.raises(TrimError, match="osh4"):
        procedure(Dead({}))


def test_solve_codes_cancels_coupled_figures_together():
    print("solve: two coupled figures")
    trims = TRIMS[:2]
    # figure 0 moves 1 mV a code of trim 0 and 0.2 mV a code of trim 1; figure 1 only with trim 1
    matrix = numpy.array([[1.0e-3, 0.2e-3], [0.0, -0.002]])
    errors = matrix @ numpy.array([-3, 2])
    assert list(solve_codes(trims, [0, 16], matrix, errors)) == [3, 14]
    assert list(solve_codes(trims, [0, 16], matrix, -errors)) == [-3, 18]


def test_solve_codes_refuses_or_clamps_a_code_beyond_its_range():
    print("solve: out of range")
    trims = TRIMS[:1]
    with pytest.raises(TrimError, match="os1"):
        solve_codes(trims, [0], [[1.0e-3]], [20e-3])
    assert list(solve_codes(trims, [0], [[1.0e-3]], [20e-3], clamp=True)) == [-16]
    assert list(solve_codes(trims, [0], [[1.0e-3]], [-20e-3], clamp=True)) == [15]
    with pytest.raises(TrimError):
        solve_codes(trims, [0], [[1.0e-3]], [numpy.nan], clamp=True)


def test_stage2_features_match_those_of_the_whole_procedure():
    print("stage 2: figures against features")
    transfer = Transfer({"osh2": 3, "osl2": -2, "g2": 19})
    level = levels(transfer, start_codes())
    assert stage2_features(level) == pytest.approx(features(level)[2:5], abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_stage2_step_finds_planted_codes_of_either_sign(sign):
    print(f"stage 2: planted codes, sign {sign:+d}")
    planted = {"osh2": 4 * sign, "osl2": -3 * sign, "g2": 16 + 3 * sign}
    transfer = Transfer(planted)
    codes = start_codes()
    level = {code: transition(transfer, codes, code) for code in stage2_codes()}
    matrix = numpy.diag([OFFSET_STEPS["osh2"] / LSB, OFFSET_STEPS["osl2"] / LSB, 32 * GAIN_STEP])
    assert stage2_step(level, codes, matrix) == planted


def test_stage2_step_refuses_missing_or_garbled_levels():
    print("stage 2: garbled levels")
    transfer = Transfer({})
    codes = start_codes()
    level = {code: transition(transfer, codes, code) for code in stage2_codes()}
    matrix = numpy.diag([0.256, 0.256, -0.0736])
    with pytest.raises(TrimError, match="code 128"):
        stage2_step({code: value for code, value in level.items() if code != 128}, codes, matrix)
    with pytest.raises(TrimError):
        stage2_step({**level, 64: numpy.nan}, codes, matrix)
    with pytest.raises(TrimError):
        stage2_step({**level, 224: level[32]}, codes, matrix)
    with pytest.raises(TrimError, match="g2"):
        stage2_step(level, {name: code for name, code in codes.items() if name != "g2"}, matrix)
