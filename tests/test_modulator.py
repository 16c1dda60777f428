import numpy as np
import pytest

from kapmod import modulator

PERIOD = 122.0703125e-9
START = 1.5e-6
VDD = 1.2
PARAMS = {"vref": 0.5, "gain1": 0.5, "fb1": 0.5, "leak1": 1.0, "settle1": 1e-4, "inter2": 0.5, "fb2": 0.5,
          "leak2": 1.0, "settle2": 1e-4, "offset1": 0.0, "noise_gain1": 2.0, "offset2": 0.0, "offset2_gain": 1.25,
          "trim_lsb": 0.35e-3, "range1": 0.69, "range2": 0.55}
for index in "12":
    PARAMS.update({f"loss{index}_pos": 0.0, f"loss{index}_neg": 0.0, f"carry{index}_pos": 0.0,
                   f"carry{index}_neg": 0.0, f"loss{index}_power": 3})

# offset2 of tt, mismatch sample 2, from the characterisation decks
OFFSET2 = 3.56e-3


def loop(x_volts, clocks, held_bit_for_cfb2=False, second_forgets=False, offset1=0.0, offset2=0.0):
    """the plan's loop, clock by clock: y2 and d in phase 1, then y1 in phase 2"""
    y1 = np.zeros(clocks)
    y2 = np.zeros(clocks)
    d = np.zeros(clocks, dtype=bool)
    for k in range(1, clocks):
        bit2 = d[k - 2] if held_bit_for_cfb2 and k > 1 else d[k - 1]
        memory = 0.0 if second_forgets else y2[k - 1]
        y2[k] = memory + 0.5 * y1[k - 1] - 0.25 * (1 if bit2 else -1) + 1.25 * offset2
        d[k] = y2[k] > 0
        y1[k] = y1[k - 1] + 0.5 * (x_volts + 2.0 * offset1) - 0.25 * (1 if d[k - 1] else -1)
    return y1, y2, d


def waveform(path, y1, y2, d):
    """states held over each phase, as the transistor run writes them"""
    rows = []
    for k in range(len(y1)):
        begin = START + k * PERIOD
        for offset in np.linspace(0.05, 0.95, 10) * PERIOD:
            second_half = offset > PERIOD / 2
            first = y1[k] if second_half else y1[k - 1] if k else 0.0
            bit = d[k] if second_half else d[k - 1] if k else False
            rows.append((begin + offset, first, begin + offset, y2[k], begin + offset, VDD * bit))
    np.savetxt(path, rows)


def errors(path, x_volts, clocks, **changes):
    time, y1, y2, bitstream = modulator.read_states(path)
    records = modulator.clock_records(time, y1, y2, bitstream, START, PERIOD, clocks - 1, VDD)
    error1, allowed1, error2, allowed2 = modulator.increment_errors(*records, {**PARAMS, **changes}, x_volts)
    return np.max(abs(error1[4:]) / allowed1[4:]), np.max(abs(error2[4:]) / allowed2[4:])


def test_the_planned_loop_passes(tmp_path):
    waveform(tmp_path / "states.txt", *loop(0.15, 80))
    ratio1, ratio2 = errors(tmp_path / "states.txt", 0.15, 80)
    assert ratio1 < 0.2 and ratio2 < 0.2


def test_cfb2_on_the_held_bit_is_caught(tmp_path):
    waveform(tmp_path / "states.txt", *loop(0.15, 80, held_bit_for_cfb2=True))
    assert errors(tmp_path / "states.txt", 0.15, 80)[1] > 1


def test_a_second_integrator_with_no_memory_is_caught(tmp_path):
    waveform(tmp_path / "states.txt", *loop(0.15, 80, second_forgets=True))
    assert errors(tmp_path / "states.txt", 0.15, 80)[1] > 1


def test_a_wrong_input_is_caught(tmp_path):
    # the run at +0.3 of full scale checked as if it were at -0.3
    waveform(tmp_path / "states.txt", *loop(0.15, 80))
    assert errors(tmp_path / "states.txt", -0.15, 80)[0] > 1


# offsets

def test_a_second_integrator_offset_passes(tmp_path):
    waveform(tmp_path / "states.txt", *loop(0.15, 80, offset2=OFFSET2))
    ratio1, ratio2 = errors(tmp_path / "states.txt", 0.15, 80, offset2=OFFSET2)
    assert ratio1 < 0.2 and ratio2 < 0.2


@pytest.mark.parametrize("offset2", [0.0, -OFFSET2])
def test_a_second_integrator_offset_left_out_or_of_the_wrong_sign_is_caught(tmp_path, offset2):
    # 1.25 times 3.56 mV a clock against 2 mV allowed, twice that with the sign swapped
    waveform(tmp_path / "states.txt", *loop(0.15, 80, offset2=OFFSET2))
    assert errors(tmp_path / "states.txt", 0.15, 80, offset2=offset2)[1] > 2


def test_a_first_integrator_offset_passes(tmp_path):
    waveform(tmp_path / "states.txt", *loop(0.15, 80, offset1=3e-3))
    ratio1, ratio2 = errors(tmp_path / "states.txt", 0.15, 80, offset1=3e-3)
    assert ratio1 < 0.2 and ratio2 < 0.2


@pytest.mark.parametrize("offset1", [0.0, -3e-3])
def test_a_first_integrator_offset_left_out_or_of_the_wrong_sign_is_caught(tmp_path, offset1):
    waveform(tmp_path / "states.txt", *loop(0.15, 80, offset1=3e-3))
    assert errors(tmp_path / "states.txt", 0.15, 80, offset1=offset1)[0] > 1.2


def test_the_trim_counts_from_code_32():
    clocks = 8
    y1 = np.arange(clocks) * 0.5 * 0.15
    flat = np.zeros(clocks)
    decision = np.zeros(clocks, dtype=bool)
    params = {**PARAMS, "fb1": 0.0, "fb2": 0.0, "inter2": 0.0, "settle1": 0.0, "trim_lsb": 10e-3}
    at_mid_code = modulator.increment_errors(y1, flat, decision, params, 0.15)[0]
    assert np.max(abs(at_mid_code)) < 1e-12
    # code 33 removes one step at the input, so the measured increments stand 5 mV above the prediction
    one_up = modulator.increment_errors(y1, flat, decision, params, 0.15, trim=33)[0]
    assert one_up == pytest.approx(np.full(clocks - 1, 0.5 * 10e-3), abs=1e-12)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(modulator.ModulatorError):
        modulator.read_states(tmp_path / "none.txt")
    (tmp_path / "garbled.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(modulator.ModulatorError):
        modulator.read_states(tmp_path / "garbled.txt")


def test_a_line_of_text_fails(tmp_path):
    (tmp_path / "text.txt").write_text("time y1 y2\n" * 200)
    with pytest.raises(modulator.ModulatorError):
        modulator.read_states(tmp_path / "text.txt")


HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param xin=0.3
"""


def test_the_run_header_is_read_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER + ".include cells.spice\nXdut a b kapmod\n.end\n")
    header = modulator.run_header(tmp_path).read_text()
    assert header == HEADER
    assert "Xdut" not in header


def test_a_deck_without_cells_or_models_fails(tmp_path):
    with pytest.raises(modulator.ModulatorError, match="run.sp was not written"):
        modulator.run_header(tmp_path)
    (tmp_path / "run.sp").write_text(HEADER + "Xdut a b kapmod\n")
    with pytest.raises(modulator.ModulatorError, match="no cells.spice"):
        modulator.run_header(tmp_path)
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n.include cells.spice\n")
    with pytest.raises(modulator.ModulatorError, match="no models"):
        modulator.run_header(tmp_path)
