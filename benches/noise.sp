noise: Robin-Hold's hold-phase output noise, an estimate from .noise in track mode

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vsig vin_src 0 DC 1.9 AC 1
Rsig vin_src vin 1k
Vref vref_src 0 1.9
Rref vref_src vref 100
Vhi hi 0 {dvdd}
Vlo lo 0 0
Xbtrk trk hi dvdd 0 sg13g2_buf_2
Xbtrr trk_r lo dvdd 0 sg13g2_buf_2
Xbcal cal lo dvdd 0 sg13g2_buf_1
Xbt5 t5 hi dvdd 0 sg13g2_buf_1
Xbt4 t4 lo dvdd 0 sg13g2_buf_1
Xbt3 t3 lo dvdd 0 sg13g2_buf_1
Xbt2 t2 lo dvdd 0 sg13g2_buf_1
Xbt1 t1 lo dvdd 0 sg13g2_buf_1
Xbt0 t0 lo dvdd 0 sg13g2_buf_1
Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok 0 rh_top
XCcmp cmp 0 cparasitic C=5f
XCok bias_ok 0 cparasitic C=5f
Vcon con 0 {vdd}
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out 0 cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.control
noise v(out) vsig dec 20 1 10g
setplot noise2
let vn_hold_uv = onoise_total*1e6
print vn_hold_uv
.endc
.end
