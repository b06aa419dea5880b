import pytest

from spicemeasure import run


# ---- wake: the current in power-down from the operating point and over the 100 us window, bias_ok
# and cmp while in it, and bias_ok's rise after pd falls, on a toy with known answers.


def wake_toy(ia="0.5u", id_="0.2u", ok="0 0 50u 0 50.1u 0.3 50.2u 0 111u 0 111.001u 1.2",
             cmp="0 0 60u 0 60.1u 0.2 60.2u 0", extra_i=""):
    return f"""
.param vdd=3.3 dvdd=1.2 tpd=110u tavg=10u twake=3u
Vavdd avdd 0 {{vdd}}
Vdvdd dvdd 0 {{dvdd}}
Ia avdd 0 {ia}
Id dvdd 0 {id_}
{extra_i}
Vpd pd 0 PWL(0 1.2 110u 1.2 110.0002u 0)
Vok bias_ok 0 PWL({ok})
Vcmp cmp 0 PWL({cmp})
"""


def test_wake_known_figures(tmp_path):
    v = run(wake_toy(), "wake", tmp_path)
    assert v["i_pd_op_ua"][0] == pytest.approx(0.7, rel=1e-3)
    assert v["i_pd_tran_ua"][0] == pytest.approx(0.7, rel=1e-3)
    assert v["bias_ok_pd_v"][0] == pytest.approx(0.3, abs=1e-3)
    assert v["cmp_pd_v"][0] == pytest.approx(0.2, abs=1e-3)
    # pd falls through 0.6 V at 110.0001 us, bias_ok rises through 0.6 V at 111.0005 us
    assert v["t_wake_us"][0] == pytest.approx(1.0004, abs=2e-4)


def test_wake_swapped_levels(tmp_path):
    v = run(wake_toy(ok="0 0 50u 0 50.1u 0.2 50.2u 0 111u 0 111.001u 1.2", cmp="0 0 60u 0 60.1u 0.3 60.2u 0"),
            "wake", tmp_path)
    assert v["bias_ok_pd_v"][0] == pytest.approx(0.2, abs=1e-3)
    assert v["cmp_pd_v"][0] == pytest.approx(0.3, abs=1e-3)


def test_wake_current_pulse_in_window(tmp_path):
    # 10 uA for 10 us inside the 100 us window adds 1 uA to the average; the op does not see it
    v = run(wake_toy(extra_i="Ip avdd 0 PWL(0 0 40u 0 40.001u 10u 50u 10u 50.001u 0)"), "wake", tmp_path)
    assert v["i_pd_op_ua"][0] == pytest.approx(0.7, rel=1e-3)
    assert v["i_pd_tran_ua"][0] == pytest.approx(1.7, rel=2e-3)


def test_wake_never_rises_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(wake_toy(ok="0 0 1 0"), "wake", tmp_path)


def test_wake_missing_supply_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(wake_toy().replace("Vdvdd dvdd 0", "Vdvd dvdd 0"), "wake", tmp_path)
