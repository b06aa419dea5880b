* two fingers of one device, the second drawn with drain and source swapped; a series element; a
* longer device on the same nets; a capacitor, a resistor between named nets and one on an unnamed net
.subckt pair d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=1u pre_layout=0
X1 s g d b sg13_hv_nmos ad=2p pd=4u as=1p ps=3u w=2u l=1u pre_layout=0
X2 s g e b sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=2u pre_layout=0
X4 d s cap_cmim l=5u w=5u
X5 e d b rppd l=1u w=2u b=0
X6 d a_10_20# b rppd l=2u w=2u b=0
C0 d s 1.5e-15
.ends pair
