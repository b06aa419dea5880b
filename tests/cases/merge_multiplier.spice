.subckt pair d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=1u m=2
.ends pair
