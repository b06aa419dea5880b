order_rst_mid: Robin-Hold with rst_n pulled low for 0.5 us in the middle of its power-up trim

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2
.param ta=0.625u te={ta+1u}
.param tr19={ta+1u*1.9/vdd}

* rst_n falls inside the third bit of the first trim (cal rises near 2.06 us at tt, a bit takes 0.5 us)
.param tlow=3.3u thigh=3.8u
.param tend=9.5u

* SUPPLIES
Vavdd avdd 0 PWL(0 0 {ta} 0 {te} {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})
Vdig vdig 0 PWL(0 0 50n {dvdd})

* CLOCK AND RESET
Vclk clk_src 0 PULSE(0 {dvdd} 0 0.2n 0.2n 62.3n 125n)
Xbclk clk clk_src vdig 0 sg13g2_buf_4
Vrst rst_src 0 PWL(0 0 250n 0 251n {dvdd} {tlow} {dvdd} {tlow+1n} 0 {thigh} 0 {thigh+1n} {dvdd})
Xbrst rst_n rst_src vdig 0 sg13g2_buf_1

* SIGNAL AND REFERENCE
* Both follow avdd up to 1.9 V and stay there, as from a regulator.
Vsig vin_src 0 PWL(0 0 {ta} 0 {tr19} 1.9)
Rsig vin_src vin 1k
Vref vref_src 0 PWL(0 0 {ta} 0 {tr19} 1.9)
Rref vref_src vref 100

* IP
Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok pd rh_top

* TRIM LOGIC
* clk has one threshold, so that Icarus never sees 0 -> x -> 1 on it. The other inputs have a band,
* so a mid-level decision reaches rh_cal as x.
abclk [clk] [clk_d] bclk
.model bclk adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
* mode inputs: normal operation throughout
Vpd pd 0 0
Vcreq cal_req 0 0
abin [rst_n cmp bias_ok pd cal_req] [rst_d cmp_d ok_d pd_d creq_d] bin
.model bin adc_bridge in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p
acal [clk_d rst_d cmp_d ok_d pd_d creq_d] [trk_d trkr_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d rdy_d] rhcal
.model rhcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rh_cal"]
about [trk_d trkr_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d rdy_d] [trk_a trkr_a cal_a t5_a t4_a t3_a t2_a t1_a t0_a rdy_a] bout
.model bout dac_bridge out_low=0 out_high=1.0 out_undef=0.5 t_rise=0.1n t_fall=0.1n
Xbtrk trk trk_a dvdd 0 sg13g2_buf_2
Xbtrr trk_r trkr_a dvdd 0 sg13g2_buf_2
Xbcal cal cal_a dvdd 0 sg13g2_buf_1
Xbt5 t5 t5_a dvdd 0 sg13g2_buf_1
Xbt4 t4 t4_a dvdd 0 sg13g2_buf_1
Xbt3 t3 t3_a dvdd 0 sg13g2_buf_1
Xbt2 t2 t2_a dvdd 0 sg13g2_buf_1
Xbt1 t1 t1_a dvdd 0 sg13g2_buf_1
Xbt0 t0 t0_a dvdd 0 sg13g2_buf_1
Xbrdy ready rdy_a dvdd 0 sg13g2_buf_1
XCrdy ready 0 cparasitic C=10f

* CDAC
* 2 pF behind a transmission gate, reset to 1.9 V while tracking and connected from 4 ns after each
* hold edge, over the last 0.5 us only, as the ADC starts once ready is high.
Vcon conp 0 PULSE(0 1 {tend-500n+66.5n} 0.3n 0.3n 57.7n 125n)
Vrs rsp 0 PULSE(1 0 {tend-500n+64.3n} 0.3n 0.3n 61.7n 125n)
Bcon con 0 V = v(avdd)*v(conp)
Bconb conb 0 V = v(avdd)*(1 - v(conp))
Brs rs 0 V = v(avdd)*v(rsp)
Brsb rsb 0 V = v(avdd)*(1 - v(rsp))
Vrl vrst_src 0 PWL(0 0 {ta} 0 {tr19} 1.9)
Rrl vrst_src vrst 100
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XMrn vrst rs cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMrp vrst rsb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam dvddv={dvdd}
.csparam tdistv={tlow}
.csparam trecv={thigh}
.csparam tendv={tend}

.control
save v(out) v(vin) v(cal) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(trk_a) v(trkr_a) v(cal_a) v(t5_a) v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(rdy_a)
tran 1n $&tendv 0 4n
let half = dvddv/2
let n = length(time)

* READY
let ready_v = v(ready)[n-1]
print ready_v
meas tran t_rdy when v(ready)=$&half rise=1 td=$&tdistv
let t_ready_us = (t_rdy - trecv)*1e6
print t_ready_us

* TRIM CODE
let trim_code = (v(t0)[n-1] gt half) + 2*(v(t1)[n-1] gt half) + 4*(v(t2)[n-1] gt half) + 8*(v(t3)[n-1] gt half) + 16*(v(t4)[n-1] gt half) + 32*(v(t5)[n-1] gt half)
print trim_code

* TRIMS STARTED
let calhi = v(cal) gt half
let trims = floor(mean(calhi[1,n-1] gt calhi[0,n-2])*(n-1) + 0.5)
print trims

* OFFSET AT THE REFERENCE
* The end of the last hold phase, 3 ns before the run ends. A ready later than 0.5 us before that
* leaves no settled, trimmed part to measure, so the figure is voided.
let toff = tendv - 3n
meas tran vo_off find v(out) at=$&toff
meas tran vi_off find v(vin) at=$&toff
let offset_signed_mv = (vo_off - vi_off)*1e3
let offset_mv = abs(offset_signed_mv)
let tlate = tendv - 0.5u
if t_rdy gt tlate
  echo "ready rose less than 0.5 us before the end: the offset is not that of a trimmed part"
  let offset_mv = 1000
end
print offset_signed_mv
print offset_mv

* UNKNOWN OUTPUTS
* An x from rh_cal leaves its bridge at 0.5 V. Only steps that begin and end within 50 mV of it count,
* so the hundreds of 0.1 ns edges add nothing, and an output counts once it has sat there 5 ns in all.
let dt = time[1,n-1] - time[0,n-2]
let x_outputs = 0
foreach node trk_a trkr_a cal_a t5_a t4_a t3_a t2_a t1_a t0_a rdy_a
  let level = v($node)
  let mid = (level[0,n-2] gt 0.45) and (level[0,n-2] lt 0.55) and (level[1,n-1] gt 0.45) and (level[1,n-1] lt 0.55)
  let x_ns = mean(mid*dt)*(n-1)*1e9
  if x_ns gt 5
    echo "unknown: $node"
    let x_outputs = x_outputs + 1
  end
end
print x_outputs
.endc
.end
