# ========================================================================
# test_bench_measures.py  the benches' measurements on known waveforms
# ========================================================================
import math
import re

import pytest

from cesta_noise import benchcode as benches
from cesta_noise import ngspice

BOLTZMANN = 1.380649e-23


def run(tmp_path, body, names):
    """A deck without kit models, run in its own folder; the named figures."""
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (tmp_path / "deck.sp").write_text("* measurement check\n" + body.rstrip() + "\n.end\n")
    log = ngspice.execute(None, tmp_path, "deck.sp", 120)
    found = {}
    for name in names:
        values = {float(value) for value in re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)}
        assert len(values) == 1, (name, values)
        found[name] = values.pop()
    return found


def settle(tmp_path, source, rest=0.8):
    code = benches.SETTLE.format(rest="$rest_value", band=0.01, start=1e-3, stop=20e-3, name="settle_ms",
                                 error="error_mv")
    body = f"vout out 0 {source}\nrout out 0 1k\n.control\nset rest_value = {rest}\ntran 10u 21m\n{code}\n.endc\n"
    return run(tmp_path, body, ["settle_ms", "error_mv"])


# ------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------

def test_settling_time_of_a_ramp_into_the_band(tmp_path):
    # from 0.9 V at 1 ms down to 0.82 V at 4 ms, then 5 mV from the rest
    found = settle(tmp_path, "pwl(0 0.9 1m 0.9 4m 0.82 4.01m 0.805 20m 0.805)")
    assert found["settle_ms"] == pytest.approx(3.0, abs=0.02)
    assert found["error_mv"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("offset_v, settled", [(0.0105, False), (0.0095, True)])
def test_an_offset_just_past_the_band_never_settles(tmp_path, offset_v, settled):
    found = settle(tmp_path, f"dc {0.8 + offset_v}")
    assert (found["settle_ms"] == 0) == settled
    if not settled:
        assert found["settle_ms"] == pytest.approx(19.0, abs=0.02)


@pytest.mark.parametrize("first, second", [("2m", "6m"), ("6m", "2m")])
def test_the_latest_excursion_counts_in_either_order(tmp_path, first, second):
    early, late = sorted([first, second], key=lambda text: float(text[:-1]))
    source = (f"pwl(0 0.8 {early} 0.8 {float(early[:-1]) + 0.01}m 0.85 {float(early[:-1]) + 0.5}m 0.85 "
              f"{float(early[:-1]) + 0.51}m 0.8 {late} 0.8 {float(late[:-1]) + 0.01}m 0.75 "
              f"{float(late[:-1]) + 0.5}m 0.75 {float(late[:-1]) + 0.51}m 0.8 20m 0.8)")
    found = settle(tmp_path, source)
    assert found["settle_ms"] == pytest.approx(float(late[:-1]) + 0.5 - 1, abs=0.03)


def test_settling_without_a_rest_fails(tmp_path):
    code = benches.SETTLE.format(rest="$rest_value", band=0.01, start=1e-3, stop=20e-3, name="settle_ms",
                                 error="error_mv")
    with pytest.raises(ngspice.NgspiceError):
        run(tmp_path, f"vout out 0 dc 0.8\nrout out 0 1k\n.control\ntran 10u 21m\n{code}\n.endc\n", ["settle_ms"])


# ------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------

@pytest.mark.parametrize("harmonic, level, expected", [(2, 0.005, 1.0), (3, 0.002, 0.4)])
def test_thd_of_a_known_harmonic(tmp_path, harmonic, level, expected):
    source = f"bout out 0 v = 0.8 + 0.5 * sin(2 * pi * 10 * time) + {level} * sin(2 * pi * {10 * harmonic} * time)"
    body = f"{source}\nrout out 0 1k\n.control\n{benches.SWING_CODE}\n.endc\n"
    found = run(tmp_path, body, ["swing_thd_pct", "swing_peak_v"])
    assert found["swing_thd_pct"] == pytest.approx(expected, rel=0.02)
    assert found["swing_peak_v"] == pytest.approx(0.5, rel=0.01)


# ------------------------------------------------------------------------
# Noise and the AC edges
# ------------------------------------------------------------------------

def test_input_noise_of_a_series_resistor_is_4ktr_over_the_band(tmp_path):
    code = benches.NOISE.format(name="vn_in_uvrms")
    body = f".temp 27\nvid in 0 dc 0 ac 1\nr1 in out 1meg\nc1 out 0 1p\n.control\n{code}\n.endc\n"
    found = run(tmp_path, body, ["vn_in_uvrms"])
    hand = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * 999) * 1e6
    assert found["vn_in_uvrms"] == pytest.approx(hand, rel=0.01)


def test_ac_edges_of_a_known_band_pass(tmp_path):
    code = benches.AC.format(gain="gain_db", low="f_low_hz", high="f_high_hz")
    # f_low = 1/(2π·1T·1p) = 0.159 Hz and f_high = 1/(2π·1k·100n) = 1.59 kHz, midband gain 0 dB
    body = ("vip inp 0 dc 0 ac 0.5\nvin inn 0 dc 0 ac 0.5 180\neamp a 0 inp inn 1\n"
            "chp a b 1p\nrhp b 0 1e12\nebuf c 0 b 0 1\nrlp c out 1k\nclp out 0 100n\n"
            f".control\n{code}\n.endc\n")
    found = run(tmp_path, body, ["gain_db", "f_low_hz", "f_high_hz"])
    assert found["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert found["f_low_hz"] == pytest.approx(1 / (2 * math.pi), rel=0.02)
    assert found["f_high_hz"] == pytest.approx(1 / (2 * math.pi * 1e-4), rel=0.02)
