import math

import pytest

from model import sinefit
from spicemeasure import run


# ---- sine: the record of 64 samples, out read 55 ns after each hold edge from the first after
# tconv, on a toy whose out is a known sine of the hold instant.
def sine_toy(ready_at="3.0u", cycles=3, distortion=0.0):
    return f"""
.param dvdd=1.2 tconv=4u count=64 fin={{{cycles}/(64*125n)}}
Vclk clk 0 PULSE(0 {{dvdd}} 0 0.2n 0.2n 62.3n 125n)
Vready ready 0 PWL(0 0 {ready_at} 0 {{{ready_at}+1n}} {{dvdd}})
Bout out 0 V = 1.9 + 0.5*sin(2*3.141592653589793*fin*(time - 55n)) + {distortion}*cos(4*3.141592653589793*fin*(time - 55n))
"""


def test_sine_record(tmp_path):
    run(sine_toy(distortion=1e-3), "sine", tmp_path)
    time, samples, frequency = sinefit.read_record(tmp_path / "sine_record.txt")
    assert len(time) == 64
    assert frequency == pytest.approx(3 / 64 * 8e6, rel=1e-9)
    # the first hold edge after tconv: clk's 33rd fall, through 0.6 V at 4 us + 62.6 ns
    assert time[0] == pytest.approx(4.0626e-6, abs=5e-12)
    assert time[-1] - time[0] == pytest.approx(63 * 125e-9, abs=5e-12)
    assert samples[0] == pytest.approx(1.9 + 0.5 * math.sin(2 * math.pi * frequency * time[0]) + 1e-3 * math.cos(4 * math.pi * frequency * time[0]), abs=2e-5)
    r = sinefit.fit(time, samples, frequency)
    assert r.amplitude == pytest.approx(0.5, abs=1e-4)
    assert r.spur_bin == 6
    assert r.sfdr_db == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.1)


def test_sine_late_ready_writes_no_record(tmp_path):
    run(sine_toy(ready_at="3.8u"), "sine", tmp_path)
    assert not (tmp_path / "sine_record.txt").exists()
    assert sinefit.main([str(tmp_path / "sine_record.txt")]) == 1
