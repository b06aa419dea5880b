import math

import numpy as np

from .gmid import table

# ---- Budgets and choices (shared/architecture.md; choices explained beside each)
IREF = 10e-6          # rh_bias reference: diode sg13_hv_nmos w=2u l=1u at 10 uA (nb)
IREF_W_UM = 2.0
N_TAIL = 14           # tail = 14 x IREF = 140 uA: SR+ = 78 V/us at tt so that ss_cold (about 0.55 x) keeps 35
N_SINK = 56           # second stage = 56 x IREF = 560 uA (budget)
GMID_PAIR = 9.0       # a little under 10: SR/GB = 4 pi/(gm/ID) leaves slew at ss_cold
L_PAIR = 1.0          # NMOS gm/gds ~ 100 at L = 1 um (0.45 um gives ~ 40)
L_MIRROR = 0.6        # PMOS mirror and M6 share L so the 1:8 ratio holds at every corner;
GMID_MIRROR = 8.0     # 0.6 um keeps the mirror pole and Cgg6 small (fT ~ 1 GHz, gm/gds ~ 290)
GB_TARGET = 53e6      # gm1/(2 pi Cc), 1.89 pF: with Rz nulled, the most Cc that keeps GB at 40 MHz at
                      # ss_cold, and the least that puts p2 beyond 2.2 GB at ff_cold (ota_pz bench)
CL = 2.0e-12          # CDAC
R_LOAD = 100.0        # CDAC switch
C1_WIRE = 20e-15      # estimated wire loads (also in the netlist as cparasitic)
C2_WIRE = 30e-15
CMIM_F_PER_UM2 = 1.5e-15
RPPD_OHM_SQ = 260.0
RON_SCC = 51.0        # PMOS Scc (w=160u l=0.45u ng=16) on-resistance at mr = 2.46 V, tt, from a bench op
R_WIRE = 6.6          # drawn wiring of the compensation path (layout/rh_layout.py, compensation_path)
RZ_K = 1.0            # Rz + Ron(Scc) + wiring = RZ_K / gm6: nulled, so z1 lies beyond 10 GB; 3.5 put it at 2.8 GB
RPPD_HEADS_OHM = 33.0  # rppd w=2u: both heads, from a hand-run op (l=2.8u read 397 Ohm)
HV_EXT_UM = 0.38      # diffusion length beside a contact


def junctions(w_um, ng):
    """as, ad (um2) and ps, pd (um) for ng fingers: each diffusion strip is wf x 0.38 um; source
    takes the outer strips for even ng, inner strips are shared by two fingers."""
    wf = w_um / ng
    n_s = ng // 2 + 1 if ng % 2 == 0 else (ng + 1) // 2
    n_d = ng // 2 if ng % 2 == 0 else (ng + 1) // 2
    a = lambda n: n * wf * HV_EXT_UM
    p = lambda n: n * 2 * (wf + HV_EXT_UM)
    return a(n_s), a(n_d), p(n_s), p(n_d)


def design():
    """Return the rows of the sizing table as a list of dicts, plus estimated figures."""
    tn_pair = table("sg13_hv_nmos", L_PAIR)
    tn_bias = table("sg13_hv_nmos", 1.0)
    tp = table("sg13_hv_pmos", L_MIRROR)

    itail = N_TAIL * IREF
    i1 = itail / 2
    i6 = N_SINK * IREF
    # M1/M2
    gm1 = GMID_PAIR * i1
    w1_calc = i1 / tn_pair.id_w(GMID_PAIR)
    w1 = 4 * math.ceil(w1_calc / 4)          # drawn: 4 fingers of whole um
    cc = gm1 / (2 * math.pi * GB_TARGET)
    # M3/M4 and M6 on the same |VGS| and L: W6/W4 = I6/I4
    w3_calc = i1 / tp.id_w(GMID_MIRROR)
    w3 = 4 * round(w3_calc / 4)              # drawn: 4 fingers of whole um
    gm3 = GMID_MIRROR * i1
    w6 = w3 * i6 / i1                        # drawn: the same finger, 4 x I6/I4 of them
    gm6 = GMID_MIRROR * i6
    # M5 tail and M7 sink: same density as the nb diode (gate on nb, L = 1 um)
    w5 = IREF_W_UM * N_TAIL
    w7 = IREF_W_UM * N_SINK
    # the nb diode's operating point from its density (10 uA / 2 um)
    vgs_nb = float(np.interp(IREF / IREF_W_UM, tn_bias.col["id_w_a_per_um"], tn_bias.col["vgs_v"]))
    gmid_nb = tn_bias.at_vgs("gm_id_per_v", vgs_nb)
    gmgds_nb = tn_bias.at_vgs("gm_gds", vgs_nb)
    ft_nb = tn_bias.at_vgs("ft_hz", vgs_nb)

    gds2 = gm1 / tn_pair.gm_gds(GMID_PAIR)
    gds4 = gm3 / tp.gm_gds(GMID_MIRROR)
    gds6 = gm6 / tp.gm_gds(GMID_MIRROR)
    gds7 = gmid_nb * i6 / gmgds_nb
    a1 = gm1 / (gds2 + gds4)
    a2 = gm6 / (gds6 + gds7)
    a0_db = 20 * math.log10(a1 * a2)

    cgg1 = gm1 / (2 * math.pi * tn_pair.ft(GMID_PAIR))
    cgg3 = gm3 / (2 * math.pi * tp.ft(GMID_MIRROR))
    cgg6 = gm6 / (2 * math.pi * tp.ft(GMID_MIRROR))
    cgg7 = gmid_nb * i6 / (2 * math.pi * ft_nb)
    # junctions (fingers as in the netlist)
    cj_um2 = 1.0e-15   # ~1 fF/um2 bottom wall plus sidewall, rough, hv diffusion at ~1 V reverse
    ng6, ng7, ng4, ng2, ng5 = round(4 * i6 / i1), N_SINK, 4, 4, N_TAIL   # nb copies: 2 um fingers
    c1 = cgg6 + 0.3 * cgg3 + cj_um2 * (junctions(w3, ng4)[1] + junctions(w1, ng2)[1]) + C1_WIRE
    c2 = cj_um2 * (junctions(w6, ng6)[1] + junctions(w7, ng7)[1]) + 0.3 * cgg7 + C2_WIRE + CL
    p2 = gm6 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)
    pm_mirror = gm3 / (2 * cgg3 + cj_um2 * 2 * junctions(w3, ng4)[1]) / (2 * math.pi)
    rz_total = RZ_K / gm6
    rz = rz_total - RON_SCC - R_WIRE
    z1 = math.inf if RZ_K == 1 else 1 / (2 * math.pi * cc * abs(rz_total - 1 / gm6))
    gb = gm1 / (2 * math.pi * cc)
    zload = 1 / (2 * math.pi * R_LOAD * CL)
    pm = (90 - math.degrees(math.atan(gb / p2)) - math.degrees(math.atan(gb / pm_mirror))
          + math.degrees(math.atan(gb / (2 * pm_mirror))) + math.degrees(math.atan(gb / zload))
          + math.degrees(math.atan(gb / z1)))
    sr = itail / cc
    cc_side = math.sqrt(cc / CMIM_F_PER_UM2)   # square cap_cmim, um
    rz_w = 2.0
    rz_l = (rz - RPPD_HEADS_OHM) / RPPD_OHM_SQ * rz_w

    rows = [
        dict(row="M1/M2", dev="sg13_hv_nmos", w=w1, l=L_PAIR, ng=ng2, i=i1, gm_id=GMID_PAIR,
             note=f"input pair ({w1_calc:.1f} um calc), gm1 = {gm1*1e6:.0f} uS, fT {tn_pair.ft(GMID_PAIR)/1e9:.2f} GHz, "
                  f"gm/gds {tn_pair.gm_gds(GMID_PAIR):.0f}"),
        dict(row="M3/M4", dev="sg13_hv_pmos", w=w3, l=L_MIRROR, ng=ng4, i=i1, gm_id=GMID_MIRROR,
             note=f"mirror ({w3_calc:.1f} um calc), |VGS| {tp.vgs(GMID_MIRROR):.3f} V, gm/gds {tp.gm_gds(GMID_MIRROR):.0f}"),
        dict(row="M5", dev="sg13_hv_nmos", w=w5, l=1.0, ng=ng5, i=itail, gm_id=gmid_nb,
             note=f"tail, {N_TAIL} x nb (5 uA/um, 2 um fingers as nb), VGS {vgs_nb:.3f} V"),
        dict(row="M6", dev="sg13_hv_pmos", w=w6, l=L_MIRROR, ng=ng6, i=i6, gm_id=GMID_MIRROR,
             note=f"2nd stage, W6/W4 = I6/I4 = {i6/i1:.0f}, gm6 = {gm6*1e3:.2f} mS"),
        dict(row="M7", dev="sg13_hv_nmos", w=w7, l=1.0, ng=ng7, i=i6, gm_id=gmid_nb,
             note=f"sink, {N_SINK} x nb (2 um fingers), gm/gds {gmgds_nb:.0f} without cascode"),
        dict(row="Cc", dev="cap_cmim", w=cc_side, l=cc_side, ng=0, i=0, gm_id=0,
             note=f"Cc = {cc*1e12:.2f} pF for GB {gb/1e6:.0f} MHz"),
        dict(row="Rz", dev="rppd", w=rz_w, l=rz_l, ng=0, i=0, gm_id=0,
             note=f"Rz = {RZ_K}/gm6 - Ron(Scc) - wiring = {rz:.0f} Ohm, z1 {z1/1e6:.0f} MHz"),
        dict(row="M7c", dev="sg13_hv_nmos", w=w7, l=0.45, ng=8, i=i6, gm_id=0,
             note="sink cascode: keeps out's steps off nb through Cgd7; gate nc"),
        dict(row="Mnc", dev="sg13_hv_nmos", w=2.0, l=8.0, ng=1, i=IREF, gm_id=0,
             note="nc diode at 10 uA (via a 1:1 PMOS mirror from a nb copy): about 1.45 V"),
        dict(row="Scc", dev="sg13_hv_pmos", w=160.0, l=0.45, ng=16, i=0, gm_id=0,
             note=f"Ron {RON_SCC:.0f} Ohm at tt, a small share of Rz + Ron"),
        dict(row="Sfb", dev="hv TG", w=4.0, l=0.45, ng=1, i=0, gm_id=0,
             note="NMOS 4u + PMOS 8u: about 1 kOhm against 0.1 pF at inn"),
    ]
    for r in rows:
        if r["ng"]:
            r["junctions"] = junctions(r["w"], r["ng"])
    figs = dict(gm1=gm1, gm6=gm6, cc=cc, gb=gb, sr=sr, a1=a1, a2=a2, a0_db=a0_db, c1=c1, c2=c2,
                p2=p2, pm_mirror=pm_mirror, pm=pm, rz=rz, z1=z1, cgg1=cgg1, cgg6=cgg6, itail=itail,
                i6=i6, power_ua=itail + i6 + 2 * IREF)
    return rows, figs


def main():
    rows, f = design()
    print("rh_ota sizing table (sg13_hv, tt 27 C, tables at |VDS| = 1 V)")
    print(f"{'row':7s} {'device':13s} {'W um':>8s} {'L um':>6s} {'ng':>3s} {'ID uA':>7s} {'gm/ID':>6s}  note")
    for r in rows:
        print(f"{r['row']:7s} {r['dev']:13s} {r['w']:8.2f} {r['l']:6.2f} {r['ng']:3d} "
              f"{r['i']*1e6:7.1f} {r['gm_id']:6.2f}  {r['note']}")
    print()
    print("junctions (um2, um): as ad ps pd")
    for r in rows:
        if "junctions" in r:
            a_s, a_d, p_s, p_d = r["junctions"]
            print(f"{r['row']:7s} as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u")
    print()
    print(f"GB {f['gb']/1e6:.1f} MHz, SR+ {f['sr']/1e6:.0f} V/us, A1 {f['a1']:.0f}, A2 {f['a2']:.0f}, "
          f"A0 {f['a0_db']:.1f} dB, p2 {f['p2']/1e6:.0f} MHz ({f['p2']/f['gb']:.1f} GB), "
          f"mirror pole {f['pm_mirror']/1e6:.0f} MHz, z1 {f['z1']/1e6:.0f} MHz, PM ~ {f['pm']:.0f} deg (rough)")
    print(f"C1 {f['c1']*1e15:.0f} fF, C2 {f['c2']*1e15:.0f} fF, Cgg1 {f['cgg1']*1e15:.0f} fF, "
          f"Cgg6 {f['cgg6']*1e15:.0f} fF, supply current {f['power_ua']*1e6:.0f} uA (with the nc branch)")
    print("A0 here is a first estimate from the tables at |VDS| = 1 V without the sink cascode (which lifts A2);")
    print("the hand-run loop deck measures the real figures.")


if __name__ == "__main__":
    main()
