import math

# The classic worked example of a two-stage op-amp, reproduced by tests/test_sizing.py ("Classic
# hand-calculation design of a two-stage op-amp", translated title). Square law is far off on the
# thick-oxide sg13_hv devices, so the real sizing uses the gm/ID tables (sizing.gmid).


def cc_min(cl, ratio=0.22):
    """Least Miller capacitor for p2 > 2.2 GB with gm6 > 10 gm1: Cc > 0.22 CL."""
    return ratio * cl


def tail_for_slew(sr, cc):
    """Tail current I5 = SR * Cc."""
    return sr * cc


def gm1_for_gb(gb_hz, cc):
    """Input-pair transconductance gm1 = 2 pi GB Cc."""
    return 2 * math.pi * gb_hz * cc


def wl_from_gm(gm, k_prime, i_d):
    """W/L = gm^2 / (2 k' ID) in saturation (square law)."""
    return gm ** 2 / (2 * k_prime * i_d)


def wl_from_vov(i_d, k_prime, vov):
    """W/L = 2 ID / (k' Vov^2)."""
    return 2 * i_d / (k_prime * vov ** 2)


def gm_from_wl(k_prime, wl, i_d):
    """gm = sqrt(2 k' (W/L) ID)."""
    return math.sqrt(2 * k_prime * wl * i_d)


def id_from_gm(gm, k_prime, wl):
    """ID = gm^2 / (2 k' W/L)."""
    return gm ** 2 / (2 * k_prime * wl)


def stage_gain(gm, i_d, lambda_a, lambda_b):
    """Gain of a stage loaded by two output resistances: gm / (ID (lambda_a + lambda_b))."""
    return gm / (i_d * (lambda_a + lambda_b))


def worked_example():
    """The classic example's steps; returns a dict of its figures (SI units)."""
    kn, kp = 110e-6, 50e-6
    vdd, vtn, vtp = 5.0, 0.55, 0.85
    cl, cc = 10e-12, 3e-12
    gb, i5 = 5e6, 30e-6
    icmr_max = 4.5
    r = {"cc_min": cc_min(cl), "cc": cc, "i5": i5}
    r["gm1"] = gm1_for_gb(gb, cc)
    r["wl1"] = wl_from_gm(r["gm1"], kn, i5 / 2)
    r["vov3"] = vdd - (icmr_max - vtn) - vtp
    r["wl3"] = wl_from_vov(i5 / 2, kp, r["vov3"])
    r["gm6"] = 10 * r["gm1"]
    gm4 = gm_from_wl(kp, r["wl3"], i5 / 2)
    r["wl6"] = r["gm6"] / gm4 * r["wl3"]
    r["i6"] = id_from_gm(r["gm6"], kp, r["wl6"])
    return r
