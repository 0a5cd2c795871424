import numpy as np
import pytest

from piste import raw, settle
from piste.waveform import MeasureError

VDD = 1.08
TRIP = 0.5
STEP = 5e-12
END = 64e-9


def _ramp(time, points):
    """Piecewise-linear waveform through (time, value) points, flat outside them."""
    return np.interp(time, *zip(*points))


def synthetic(errors=None, words=None, bump=0.0, fade=0.2e-9):
    """A run with az falling 0.3 ns after each request and every input at TRIP, except where
    errors {(read, input name): volts} holds an input off TRIP from the request until az starts
    to fall, fading over the next fade seconds."""
    errors, words = errors or {}, words or [word for _, word in settle.READS]
    time = np.arange(0, END + STEP / 2, STEP)
    wave = {"time": time, "vdda": np.full_like(time, VDD), "vddd": np.full_like(time, VDD)}
    request, az = [(0, VDD)], [(0, 1.25)]
    inputs = {name: np.full_like(time, TRIP) for name in settle.inputs()}
    q = [[(0, 0.0)] for _ in range(settle.SLICES)]
    for read, ((edge, _), word) in enumerate(zip(settle.READS, words)):
        falls, fell = edge + 1.0e-9, edge + 1.3e-9
        request += [(falls - 50e-12, VDD), (falls + 50e-12, 0), (edge + 6e-9, 0), (edge + 6.1e-9, VDD)]
        az += [(fell - 0.1e-9, 1.25), (fell - 0.05e-9, 1.25 + bump), (fell, 1.25 + bump),
               (fell + 0.1e-9, 0), (edge + 7e-9, 0), (edge + 7.3e-9, 1.25)]
        for (at, name), volts in errors.items():
            if at == read:
                inputs[name] += _ramp(time, [(falls - 0.1e-9, 0), (falls, volts), (fell, volts),
                                             (fell + fade, 0)])
        for bit in range(settle.SLICES):
            level = VDD * ((word >> bit) & 1)
            q[bit] += [(edge + 3e-9, q[bit][-1][1]), (edge + 3.1e-9, level)]
    wave["az_req"] = _ramp(time, request)
    wave["az"] = _ramp(time, az)
    wave.update(inputs)
    for bit in range(settle.SLICES):
        wave[f"q{bit}"] = _ramp(time, q[bit])
    return wave


def test_settled_inputs_read_zero():
    figures = settle.measure(synthetic())
    assert figures["settle_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["hold_drift_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["settled_v"] == pytest.approx(TRIP)


def test_known_error_and_split():
    figures = settle.measure(synthetic({(1, "in1_3"): 2.4e-3, (1, "in2_3"): 1.0e-3}))
    assert figures["settle_error_mv"] == pytest.approx(2.4, rel=0.01)
    assert figures["split_error_mv"] == pytest.approx(1.4, rel=0.01)


def test_an_error_below_the_settled_value_counts():
    figures = settle.measure(synthetic({(2, "in2_6"): -3.0e-3}))
    assert figures["settle_error_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["split_error_mv"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("first, second", [((0, "in1_0"), (3, "in2_7")), ((3, "in2_7"), (0, "in1_0"))])
def test_the_worst_is_taken_in_either_order(first, second):
    figures = settle.measure(synthetic({first: 1.0e-3, second: 4.0e-3}))
    assert figures["settle_error_mv"] == pytest.approx(4.0, rel=0.01)


def test_judged_where_az_starts_to_fall_not_once_it_is_low():
    # the error halves by the time az is at half the supply
    figures = settle.measure(synthetic({(1, "in1_1"): 2.0e-3}))
    assert figures["settle_error_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["az_start_after_request_ps"] == pytest.approx(300, abs=2)


def test_az_rising_before_its_fall_is_judged_at_its_top():
    # 5 mV below the level at the request az is 5 ps into its fall, where this error has lost 10%
    figures = settle.measure(synthetic({(1, "in1_1"): 2.0e-3}, bump=0.06, fade=50e-12))
    assert figures["settle_error_mv"] == pytest.approx(1.98, rel=0.005)


def test_a_read_gone_wrong_fails():
    words = [word for _, word in settle.READS]
    words[2] = 0x01
    with pytest.raises(MeasureError, match="gave 01, not 00"):
        settle.measure(synthetic(words=words))


def test_a_missing_input_fails():
    wave = synthetic()
    del wave["in2_5"]
    with pytest.raises(MeasureError, match="in2_5"):
        settle.measure(wave)


def test_az_that_never_falls_fails():
    wave = synthetic()
    wave["az"] = np.full_like(wave["time"], 1.25)
    with pytest.raises(MeasureError, match="az never crosses"):
        settle.measure(wave)


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text("ngspice stopped before it wrote this\n")
    with pytest.raises(raw.RawError):
        raw.read(path)
    assert settle.main(["--raw", str(path)]) == 1


def test_a_missing_raw_file_fails(tmp_path):
    assert settle.main(["--raw", str(tmp_path / "none.raw")]) == 1
