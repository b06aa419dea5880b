trim: Robin-Hold's trim span in track mode at vref, codes 0, 32 and 63

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2

* The supplies ramp up and the offsets are read once the bias has settled: the operating point of
* three copies with their bias detectors failed to converge at ss_hot and ss_cold.
Vavdd avdd 0 PWL(0 0 0.5u {vdd})
Vdvdd dvdd 0 PWL(0 0 0.2u {dvdd})
Vsig vin_src 0 PWL(0 0 {0.5u*1.9/vdd} 1.9)
Vref vref_src 0 PWL(0 0 {0.5u*1.9/vdd} 1.9)
Vhi hi 0 PWL(0 0 0.2u {dvdd})
Vlo lo 0 0
Xbtrk trk hi dvdd 0 sg13g2_buf_2
Xbtrr trk_r lo dvdd 0 sg13g2_buf_2
Xbcal cal lo dvdd 0 sg13g2_buf_1
Xbh one hi dvdd 0 sg13g2_buf_1
Xbl zero lo dvdd 0 sg13g2_buf_1

* Code 0
Rs0 vin_src vin0 1k
Rr0 vref_src vref0 100
X0 avdd dvdd 0 vin0 vref0 out0 out0 trk trk_r cal zero zero zero zero zero zero cmp0 ok0 zero rh_top
XCa0 cmp0 0 cparasitic C=5f
XCb0 ok0 0 cparasitic C=5f
XCd0 out0 0 cap_cmim w=36.5u l=36.5u
* Code 32
Rs1 vin_src vin1 1k
Rr1 vref_src vref1 100
X1 avdd dvdd 0 vin1 vref1 out1 out1 trk trk_r cal zero zero zero zero zero one cmp1 ok1 zero rh_top
XCa1 cmp1 0 cparasitic C=5f
XCb1 ok1 0 cparasitic C=5f
XCd1 out1 0 cap_cmim w=36.5u l=36.5u
* Code 63
Rs2 vin_src vin2 1k
Rr2 vref_src vref2 100
X2 avdd dvdd 0 vin2 vref2 out2 out2 trk trk_r cal one one one one one one cmp2 ok2 zero rh_top
XCa2 cmp2 0 cparasitic C=5f
XCb2 ok2 0 cparasitic C=5f
XCd2 out2 0 cap_cmim w=36.5u l=36.5u

.control
save v(out0) v(vin0) v(out1) v(vin1) v(out2) v(vin2)
* KLU as the linear solver: the same figures to the printed digit as the default solver at ss_cold,
* in a quarter of the time or less.
option klu
tran 1n 3.5u 0 10n

* Offsets at two instants 0.5 us apart: a change between them means that the bias or the loop is
* still moving and the figures are not the settled ones (row trim_settled).
meas tran o0 find v(out0) at=3.5u
meas tran i0 find v(vin0) at=3.5u
meas tran o1 find v(out1) at=3.5u
meas tran i1 find v(vin1) at=3.5u
meas tran o2 find v(out2) at=3.5u
meas tran i2 find v(vin2) at=3.5u
meas tran e0 find v(out0) at=3.0u
meas tran j0 find v(vin0) at=3.0u
meas tran e1 find v(out1) at=3.0u
meas tran j1 find v(vin1) at=3.0u
meas tran e2 find v(out2) at=3.0u
meas tran j2 find v(vin2) at=3.0u
let off0_mv = (o0 - i0)*1e3
let off32_mv = (o1 - i1)*1e3
let off63_mv = (o2 - i2)*1e3
let drift = abs(vector(3))
let drift[0] = abs(off0_mv - (e0 - j0)*1e3)
let drift[1] = abs(off32_mv - (e1 - j1)*1e3)
let drift[2] = abs(off63_mv - (e2 - j2)*1e3)
let trim_settle_uv = vecmax(drift)*1e3
print off0_mv
print off32_mv
print off63_mv
print trim_settle_uv
let span_mv = abs(off63_mv - off32_mv)
print span_mv
let span_mv = abs(off32_mv - off0_mv)
print span_mv
let trim_step_mv = (off63_mv - off0_mv)/63
print trim_step_mv
.endc
.end
