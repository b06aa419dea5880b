import math

import pytest

from spicemeasure import run


# ---- startup: t_bias_us, the last time the current is more than 5 % from its settled value after
# the ramp's end, clamped at 0; 1000 when it never settles or settles outside 5..20 uA (R3).
# ok_trip runs on the same toy: the avdd at which ok_h and bias_ok rise, and ok_h without vref.
def startup_toy(current, tramp="1u", ok_h="0 0 1 0", okn="0 0 1 0"):
    return f"""
.param tramp={tramp} vdd=3.3 dvdd=1.2
Vavdd avdd 0 pwl(0 0 {{tramp}} {{vdd}})
Vdvdd dvdd 0 {{dvdd}}
Vptr ptr 0 {{tramp}}
Rptr ptr 0 1meg
Vbsup b 0 0
Ibsup 0 b 25u
Vsense s 0 0
Isense 0 s PWL({current})
Vok ok_h 0 PWL({ok_h})
Vbok bias_ok 0 PWL({ok_h})
Vokn okn 0 PWL({okn})
.tran 10n {{tramp+30u}} 0 20n
"""


def test_startup_linear_rise(tmp_path):
    # 0 -> 10 uA at 3 us: inside 5 % (9.5 uA) from 2.85 us, 1.85 us after a 1 us ramp.
    v = run(startup_toy("0 0 3u 10u 100u 10u"), "startup", tmp_path)
    assert v["t_bias_us"][0] == pytest.approx(1.85, abs=0.03)
    assert v["ifinal_ua"][0] == pytest.approx(10.0, rel=1e-3)
    assert v["isup_ua"][0] == pytest.approx(25.0, rel=1e-3)


def test_startup_overshoot(tmp_path):
    # 12 uA at 2 us, back to 10 uA at 4 us: leaves the band (10.5 uA) last at 3.5 us, 2.5 us after the ramp.
    v = run(startup_toy("0 0 2u 12u 4u 10u 100u 10u"), "startup", tmp_path)
    assert v["t_bias_us"][0] == pytest.approx(2.5, abs=0.03)


def test_startup_ok_without_vref(tmp_path):
    # The second bias's ok_h (vref absent) glitches to 0.4 V at 20 us: the highest level is read.
    v = run(startup_toy("0 0 3u 10u 100u 10u", okn="0 0 20u 0 20.1u 0.4 20.2u 0"), "ok_trip", tmp_path)
    assert v["ok_novref_v"][0] == pytest.approx(0.4, abs=0.01)
    assert run(startup_toy("0 0 3u 10u 100u 10u"), "ok_trip", tmp_path)["ok_novref_v"][0] == 0


def test_startup_stuck_at_zero_and_low(tmp_path):
    assert run(startup_toy("0 0 100u 0"), "startup", tmp_path)["t_bias_us"][0] == 1000
    assert run(startup_toy("0 1u 100u 1u"), "startup", tmp_path)["t_bias_us"][0] == 1000


def test_startup_settled_before_ramp_end_is_zero(tmp_path):
    # A good bias on a 100 us ramp settles before the ramp ends: 0, not a negative time.
    v = run(startup_toy("0 0 10u 10u 200u 10u", tramp="100u", ok_h="0 0 80u 0 80.01u 3.3"), "startup", tmp_path)
    assert v["t_bias_us"][0] == 0


def test_ok_trip_rise(tmp_path):
    # ok_h and bias_ok rise at 80 us of a 100 us ramp to 3.3 V: avdd = 2.64 V (one 20 ns step is
    # 0.66 mV), before the ramp's end, so t_ok_us is 0.
    v = run(startup_toy("0 0 10u 10u 200u 10u", tramp="100u", ok_h="0 0 80u 0 80.01u 3.3"), "ok_trip", tmp_path)
    assert v["ok_rise_v"][0] == pytest.approx(2.64, abs=0.002)
    assert v["bias_ok_rise_v"][0] == pytest.approx(2.64, abs=0.002)
    assert v["t_ok_us"][0] == 0


def test_ok_trip_never(tmp_path):
    v = run(startup_toy("0 0 10u 10u 200u 10u", tramp="100u", ok_h="0 0 1 0"), "ok_trip", tmp_path)
    assert v["ok_rise_v"][0] == 100
    assert v["t_ok_us"][0] == 1000


def test_startup_missing_input_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(startup_toy("0 0 3u 10u 100u 10u").replace("Vsense s 0 0", "Vsens s 0 0"), "startup", tmp_path)


# ---- loop: Tian's two-injection loop gain on a two-pole loop with known A0, UGF and phase margin.
def loop_toy(cl):
    return f"""
.param vcm=1.9
Xdut fb out toyamp
.subckt toyamp inn out
Vh hold 0 {{vcm}}
Ed a 0 hold inn 1
Rp a b 1k
Cp b 0 159.155n
Ea o1 0 b 0 1000
Ro o1 out 1k
.ends
Cl out 0 {cl}
Cin fb 0 1p
Vi fb out DC 0 AC 1
Ii 0 fb DC 0 AC 0
"""


def two_pole(p1, p2, a0=1000.0):
    """UGF and phase margin of a0 / ((1 + s/p1)(1 + s/p2)), by bisection on |T| = 1."""
    mag = lambda f: a0 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
    lo, hi = p1, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    return lo, 180 - math.degrees(math.atan(lo / p1) + math.atan(lo / p2))


@pytest.mark.parametrize("cl", ["1n", "10p"])
def test_loop_known_two_pole(tmp_path, cl):
    p2 = 1 / (2 * math.pi * 1e3 * {"1n": 1e-9, "10p": 10e-12}[cl])
    ugf, pm = two_pole(1e3, p2)
    v = run(loop_toy(cl), "loop", tmp_path)
    assert v["gain_db"][0] == pytest.approx(60.0, abs=0.05)
    assert v["ugf_mhz"][0] == pytest.approx(ugf / 1e6, rel=0.01)
    assert v["pm_deg"][0] == pytest.approx(pm, abs=0.5)
    assert v["vplus_v"][0] == pytest.approx(1.9, abs=1e-6)
    assert v["vplus_err_mv"][0] == pytest.approx(0.0, abs=1e-3)


def test_loop_missing_probe_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(loop_toy("1n").replace("Vi fb out", "Vprobe fb out"), "loop", tmp_path)


# ---- tah: offsets at the reference, ready, the trim code, the worst conversion error, the gate's
# opening and power, on ideal waveforms with the real bench's timeline (te = 2 us, tconv = 4 us here).
def tah_toy(errors_mv, ready_at="3.0u"):
    """vin as in the bench; out = vin + the error of each conversion (mV, signed)."""
    tc = 4.0e-6
    vin = ["0 1.9", f"{tc + 0.5e-9:.6g} 1.9"]
    err = ["0 0", "2.40u 0", "2.41u 3.1m", "2.55u 3.1m", "2.56u 0", "3.90u 0", "3.91u 0.7m", f"{tc + 0.5e-9:.6g} 0.7m"]
    for k, e in enumerate(errors_mv):
        level = 2.4 if k % 2 == 0 else 1.4
        start, stop = tc + k * 125e-9 + 1.5e-9, tc + (k + 1) * 125e-9 + 0.5e-9
        vin += [f"{start:.6g} {level}", f"{stop:.6g} {level}"]
        err += [f"{start:.6g} {e}m", f"{stop:.6g} {e}m"]
    return f"""
.param vdd=3.3 dvdd=1.2 te=2u tconv=4u
Vclk clk 0 PULSE(0 {{dvdd}} 0 0.2n 0.2n 62.3n 125n)
Vtrkp trk 0 PULSE(0 {{dvdd}} 0 0.2n 0.2n 63.2n 125n)
Vready ready 0 PWL(0 0 {ready_at} 0 {{{ready_at}+1n}} {{dvdd}})
Vcal cal 0 PWL(0 0 2.5625u 0 2.5635u {{dvdd}} 3.0u {{dvdd}} 3.001u 0)
Vbok bias_ok 0 PWL(0 0 1.5u 0 1.501u {{dvdd}})
Vcmp cmp 0 0
Vt0 t0 0 {{dvdd}}
Vt1 t1 0 0
Vt2 t2 0 {{dvdd}}
Vt3 t3 0 {{dvdd}}
Vt4 t4 0 0
Vt5 t5 0 {{dvdd}}
Vvin vin 0 PWL({' '.join(vin)})
Verr err 0 PWL({' '.join(err)})
Bout out 0 V = v(vin) + v(err)
Vavdd av 0 3.3
Iav av 0 1m
Vdvdd dv 0 1.2
Idv dv 0 0.1m
Xdut nx toyx
Rx nx 0 1k
.subckt toyx p
Rp p 0 1k
Vtrk trk_h 0 PULSE(0 3.3 0 0.2n 0.2n 64.0n 125n)
.ends
"""


@pytest.mark.parametrize("errors, worst", [
    ([0.5, 1.7, 0.2, 0.9], 1.7),     # worst early
    ([0.3, -1.2, 0.1, 2.3], 2.3),    # worst last of the four, a negative one between
    ([0.3, 0.2, 0.1, -1.9], 1.9),    # worst is below vin: a magnitude
])
def test_tah_figures(tmp_path, errors, worst):
    v = run(tah_toy(errors), "tah", tmp_path)
    assert v["err_max_mv"][-1] == pytest.approx(worst, abs=0.01)
    assert v["offset_raw_mv"][0] == pytest.approx(3.1, abs=0.01)
    assert v["offset_mv"][0] == pytest.approx(0.7, abs=0.01)
    assert v["t_ready_us"][0] == pytest.approx(1.0005, abs=0.002)
    assert v["trim_code"][0] == 45
    # trk_h falls through 1.65 V at 64.3 ns, clk through 0.6 V at 62.6 ns of each period.
    assert v["gate_open_ns"][0] == pytest.approx(1.7, abs=0.05)
    # trk at rh_top's pin falls through 0.6 V at 63.5 ns: the gate's own share is 0.8 ns.
    assert v["gate_path_ns"][0] == pytest.approx(0.8, abs=0.05)
    assert v["power_mw"][0] == pytest.approx(3.3 + 0.12, rel=1e-3)
    assert v["bias_ok_pre_v"][0] == pytest.approx(0.0, abs=1e-6)


def test_tah_late_ready_voids_the_figures(tmp_path):
    v = run(tah_toy([0.1] * 4, ready_at="3.8u"), "tah", tmp_path)
    assert v["err_max_mv"][-1] == 1000
    assert v["offset_mv"][-1] == 1000


def test_tah_missing_input_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(tah_toy([0.1] * 4).replace("Vready ready 0", "Vready rdy 0"), "tah", tmp_path)


# ---- settle: the error 55 ns after the hold edge, the last time out is 0.5 mV from final, and the
# slew of the recovery, on piecewise-linear recoveries worked out by hand, both directions.
SETTLE_TOY = """
.param dvdd=1.2
Vtk trk 0 PWL(0 0 2.0u 0 2.0002u {dvdd} 2.0625u {dvdd} 2.0627u 0 2.3125u 0 2.3127u {dvdd} 2.375u {dvdd} 2.3752u 0)
* hold edges (trk through 0.6 V) at 2.0626 and 2.3751 us; out relative to each:
* upwards: 2.4 until +4 ns, 1.6 at +5 ns, 2.398 at +21 ns, 2.4006 at +41 ns, 2.4 from +100 ns
* downwards: 1.4 until +4 ns, 2.2 at +5 ns, 1.401 at +13 ns, 1.3991 at +33 ns, 1.4 from +90 ns
Vout out 0 PWL(0 2.4 2.0666u 2.4 2.0676u 1.6 2.0836u 2.398 2.1036u 2.4006 2.1626u 2.4 2.3125u 2.4
+ 2.3135u 1.4 2.3791u 1.4 2.3801u 2.2 2.3881u 1.401 2.4081u 1.3991 2.4651u 1.4 2.7u 1.4)
Rc cdac 0 1k
"""


def test_settle_known_recoveries(tmp_path):
    v = run(SETTLE_TOY, "settle", tmp_path)
    # upwards: 2.4006 - 0.0006 x 14/59 at +55 ns; 0.5 mV crossed at 41 + 59/6 ns; 0.798 V in 16 ns.
    # downwards: 1.3991 + 0.0009 x 22/57 at +55 ns; 0.5 mV at 33 + 57 x 4/9 ns; 0.799 V in 8 ns.
    assert v["err_55ns_mv"] == pytest.approx([0.4576, 0.5526], abs=0.01)
    assert v["t_settle_ns"] == pytest.approx([50.83, 58.33], abs=0.3)
    assert v["sr_vus"] == pytest.approx([49.9, 99.9], rel=0.01)


def test_settle_missing_input_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(SETTLE_TOY.replace("Vtk trk 0", "Vtk trq 0"), "settle", tmp_path)


# ---- trim: offsets in unity gain and the span from mid-code to each end, printed in that order.
TRIM_TOY = """
Vi0 vin0 0 1.9
Vo0 out0 0 1.88
Vi1 vin1 0 1.9
Vo1 out1 0 1.9005
Vi2 vin2 0 1.9
Vo2 out2 0 1.9215
"""


def test_trim_spans(tmp_path):
    v = run(TRIM_TOY, "trim", tmp_path)
    assert v["off0_mv"][0] == pytest.approx(-20.0, abs=1e-6)
    assert v["span_mv"] == pytest.approx([21.0, 20.5], abs=1e-6)
    assert v["trim_step_mv"][0] == pytest.approx(41.5 / 63, rel=1e-6)


def test_trim_settled_offsets_read_zero_drift(tmp_path):
    assert run(TRIM_TOY, "trim", tmp_path)["trim_settle_uv"][0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [
    ("Vo1 out1 0 PWL(0 1.9005 3.0u 1.9005 3.5u 1.90052)", "Vo2 out2 0 PWL(0 1.9215 3.0u 1.9215 3.5u 1.921495)", 20.0),
    ("Vo1 out1 0 PWL(0 1.9005 3.0u 1.9005 3.5u 1.900495)", "Vo2 out2 0 PWL(0 1.9215 3.0u 1.9215 3.5u 1.92148)", 20.0),
    ("Vo1 out1 0 1.9005", "Vo2 out2 0 PWL(0 1.9215 3.0u 1.9215 3.5u 1.921535)", 35.0),
])
def test_trim_settle_is_the_worst_drift_between_the_reads(tmp_path, first, second, worst):
    # The spans are read at 3.5 us, after the drift.
    toy = TRIM_TOY.replace("Vo1 out1 0 1.9005", first).replace("Vo2 out2 0 1.9215", second)
    v = run(toy, "trim", tmp_path)
    assert v["trim_settle_uv"][0] == pytest.approx(worst, abs=1e-3)


def test_trim_missing_read_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(TRIM_TOY.replace("Vo1 out1 0", "Vo1 outx 0"), "trim", tmp_path)


# ---- cmp: a comparator whose threshold in d = hold - vref is one value at the first edge and another
# at rh_cal's instant (changing between them), around a unity-gain offset of 0.3 mV at code 32 and
# -0.2 mV at code 31 (balance 0.05 mV).
def cmp_toy(early_mv, late_mv, first=1, kick_mv=0.0):
    """The hold node is kicked by KICK_MV from 200 ns on, as the comparator's own swing kicks it; the
    comparator itself sees the clean d."""
    return f"""
.param dvdd=1.2 vdd=3.3 first={first} span=2m resolution=4u
.param calon=0 s=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param tdec=186.5n tfirst=61.5n tf=162.5n
Vout out 0 {{1.9 - (b5*0.3m - (1-b5)*0.2m)}}
Vref vref 0 PWL(0 1.9 {{tf+2n}} 1.9 {{tf+2.2n}} {{1.9+s}})
Vclean clean 0 1.9
Bcmp cmp 0 V = 1.2*u(v(clean) - v(vref) - {early_mv}m - ({late_mv - early_mv}m)*u(time - 282.5e-9))
Rcmp cmp 0 1meg
Xdut toyx
.subckt toyx
Bh hold 0 V = 1.9 + {kick_mv}m*u(time - 200e-9)
.ends
"""


@pytest.mark.parametrize("early, late", [(0.4, -0.1), (-0.1, 0.4)])
def test_cmp_thresholds_at_both_reads(tmp_path, early, late):
    v = run(cmp_toy(early, late), "cmp", tmp_path)
    assert v["ug_off_mv"][0] == pytest.approx(0.05, abs=1e-6)
    assert v["cmp_thr_mv"][0] == pytest.approx(late, abs=0.003)
    assert v["cmp_first_thr_mv"][0] == pytest.approx(early, abs=0.003)
    assert v["cmp_err_mv"][0] == pytest.approx(abs(late - 0.05), abs=0.003)
    assert v["cmp_first_err_mv"][0] == pytest.approx(abs(early - 0.05), abs=0.003)
    assert v["cmp_thr_diff_mv"][0] == pytest.approx(0.5, abs=0.005)
    # the model's signed threshold: it turns where hold - vref + ug_off - vth = 0
    assert v["cmp_vth_mv"][0] == pytest.approx(0.05 - late, abs=0.003)
    assert v["cmp_tread_ns"][0] == pytest.approx(186.5)


def test_cmp_reads_d_before_the_kick(tmp_path):
    v = run(cmp_toy(0.4, -0.1, kick_mv=2.0), "cmp", tmp_path)
    assert v["cmp_thr_mv"][0] == pytest.approx(-0.1, abs=0.003)
    assert v["cmp_first_thr_mv"][0] == pytest.approx(0.4, abs=0.003)


def test_cmp_single_read(tmp_path):
    v = run(cmp_toy(0.4, -0.1, first=0), "cmp", tmp_path)
    assert v["cmp_vth_mv"][0] == pytest.approx(0.15, abs=0.003)
    assert "cmp_first_err_mv" not in v
    assert v["steps"][0] <= 12


def test_cmp_threshold_outside_the_search_voids_the_figures(tmp_path):
    v = run(cmp_toy(0.4, 2.5), "cmp", tmp_path)
    assert v["cmp_err_mv"][0] == 1000
    assert v["cmp_thr_diff_mv"][0] == 1000
    assert "cmp_vth_mv" not in v


def test_cmp_missing_input_voids_the_figures(tmp_path):
    v = run(cmp_toy(0.4, -0.1).replace("Bcmp cmp 0", "Bcmp cmq 0"), "cmp", tmp_path)
    assert v["cmp_err_mv"][0] == 1000
    assert "cmp_vth_mv" not in v


# ---- gate: Ron as the mean of three gates held on between levels 10 mV apart, and the hold node's
# capacitance from its admittance at 1 MHz.
GATE_TOY = """
Va1 a1 0 1.405
Vb1 b1 0 1.395
R1 a1 b1 1k
Va2 a2 0 1.905
Vb2 b2 0 1.895
R2 a2 b2 2k
Va3 a3 0 2.405
Vb3 b3 0 2.395
R3 a3 b3 4.5k
Ihold 0 hold DC 0 AC 1
Ch hold 0 1.5p
Rh hold 0 1G
"""


def test_gate_ron_and_chold(tmp_path):
    v = run(GATE_TOY, "gate", tmp_path)
    assert v["ron_kohm"][0] == pytest.approx(2.5, rel=1e-6)
    assert v["chold_pf"][0] == pytest.approx(1.5, rel=1e-6)


def test_gate_missing_input_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(GATE_TOY.replace("Va2 a2 0", "Vx2 a2 0"), "gate", tmp_path)


# ---- noise: the integrated output noise of an RC filter is sqrt(kT/C), 64.4 uV for 1 pF at 27 C
# (the 1 Hz..10 GHz window holds all but 0.3 % of it for a 159 MHz corner).
def test_noise_rc_is_ktc(tmp_path):
    toy = "Vsig in 0 DC 0 AC 1\nR1 in out 1k\nC1 out 0 1p\n"
    v = run(toy, "noise", tmp_path)
    ktc = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6
    assert v["vn_hold_uv"][0] == pytest.approx(ktc, rel=0.01)


# ---- supply orders (order_avdd_first, order_rst_mid, order_ok_lost): ready, the trim code, the trims
# started, the offset at the end and the unknown outputs, on one short timeline (tend = 4 us here).
# ready rises at ready_at; trk_a sits 6 ns at 0.5 V (an x), cal_a 4 ns (too short to count), trkr_a
# has 128 edges of 0.1 ns. Code 22 (t1, t2, t4); out ends 0.4 mV below vin.
ORDER_TIMES = {
    "order_avdd_first": (".param ta=0.125u te=0.625u td=1u tdu=1.05u tend=4u", 1.05e-6),
    "order_rst_mid": (".param tlow=1u thigh=1.5u tend=4u", 1.5e-6),
    "order_ok_lost": (".param tdip=1u tback=2u tend=4u", 2.0e-6),
}


def order_toy(bench, ready_at="3.0u"):
    params, _ = ORDER_TIMES[bench]
    first = bench == "order_avdd_first"
    early_ready = "" if first else "0.3u 0 0.301u {dvdd} 0.8u {dvdd} 0.801u 0 "
    early_cal = "" if first else "0.4u 0 0.401u {dvdd} 0.9u {dvdd} 0.901u 0 "
    return f"""
.param vdd=3.3 dvdd=1.2
{params}
Vready ready 0 PWL(0 0 {early_ready}{ready_at} 0 {{{ready_at}+1n}} {{dvdd}})
Vcal cal 0 PWL(0 0 {early_cal}1.6u 0 1.601u {{dvdd}} 2.9u {{dvdd}} 2.901u 0)
Vt0 t0 0 0
Vt1 t1 0 {{dvdd}}
Vt2 t2 0 {{dvdd}}
Vt3 t3 0 0
Vt4 t4 0 {{dvdd}}
Vt5 t5 0 0
Vvin vin 0 1.9
Vout out 0 PWL(0 1.9 3.9u 1.9 3.91u 1.8996)
Vtrka trk_a 0 PWL(0 0 2u 0 2.0001u 0.5 2.0061u 0.5 2.0062u 1)
Vcala cal_a 0 PWL(0 0 2u 0 2.0001u 0.5 2.0041u 0.5 2.0042u 1)
Vtrra trkr_a 0 PULSE(0 1 0 0.1n 0.1n 62.4n 125n)
Vt5a t5_a 0 0
Vt4a t4_a 0 1
Vt3a t3_a 0 0
Vt2a t2_a 0 1
Vt1a t1_a 0 1
Vt0a t0_a 0 0
Vrdya rdy_a 0 1
Vavdd avdd 0 PWL(0 0 0.125u 0 0.625u 3.3)
Vbok bias_ok 0 PWL(0 1.2 1.44u 1.2 1.45u 0.002 1.95u 0.002 1.96u 1.2)
Xdut nx toyx
Rx nx 0 1k
.subckt toyx p
Rp p 0 1k
Vtrk trk_h 0 PWL(0 0 0.3u 0 0.31u 0.2 0.32u 0 0.8u 0 0.81u -0.05 0.82u 0 1.2u 0 1.201u 3.3)
Vtrkb trk_hb 0 PWL(0 0 0.62u 0 0.625u 3.27 1.2u 3.27 1.201u 0)
Vtrr trkr_h 0 PWL(0 0 0.5u 0 0.51u -0.15 0.52u 0 1.2u 0 1.201u 3.3)
Vtrrb trkr_hb 0 PWL(0 0 0.62u 0 0.625u 3.25 1.2u 3.25 1.201u 0)
.ends
"""


@pytest.mark.parametrize("bench", list(ORDER_TIMES))
def test_order_figures(tmp_path, bench):
    v = run(order_toy(bench), bench, tmp_path)
    recovered = ORDER_TIMES[bench][1]
    assert v["ready_v"][0] == pytest.approx(1.2, abs=1e-6)
    assert v["t_ready_us"][0] == pytest.approx((3.0005e-6 - recovered) * 1e6, abs=0.002)
    assert v["trim_code"][0] == 22
    assert v["trims"][0] == (1 if bench == "order_avdd_first" else 2)
    assert v["offset_signed_mv"][-1] == pytest.approx(-0.4, abs=0.01)
    assert v["offset_mv"][-1] == pytest.approx(0.4, abs=0.01)
    assert v["x_outputs"][-1] == 1
    if bench == "order_avdd_first":
        # trk_h's bump in the ramp counts, its -0.05 V dip as a magnitude, its rise after td not;
        # trk_hb is read from te only. The replica's drives likewise.
        assert v["gate_pre_v"][0] == pytest.approx(0.2, abs=1e-3)
        assert v["gateb_pre_v"][0] == pytest.approx(0.03, abs=1e-3)
        assert v["replica_pre_v"][0] == pytest.approx(0.15, abs=1e-3)
        assert v["replicab_pre_v"][0] == pytest.approx(0.05, abs=1e-3)
    if bench == "order_ok_lost":
        assert v["bias_ok_dip_v"][0] == pytest.approx(0.002, abs=1e-5)


@pytest.mark.parametrize("bench", list(ORDER_TIMES))
def test_order_late_ready_voids_the_offset(tmp_path, bench):
    v = run(order_toy(bench, ready_at="3.6u"), bench, tmp_path)
    assert v["offset_mv"][-1] == 1000
