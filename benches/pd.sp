pd: Robin-Hold powers up and trims, converts, is powered down for 2 us, wakes on its kept code and converts

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2
* The power-up and trim of tah, then pd from tpd to twk. The wake's conversions start at tconv2, 3.22 us
* after pd falls (0.22 us after the latest ready allowed).
* retrim=1 leaves pd low and asks for a fresh trim with cal_req at tpd instead (300 ns, over two clk
* periods); the offset is then read at the end of the hold phase before tconv2.
.param retrim=0
.param tramp=1u
.param ta=0.625u te={ta+tramp} tconv={te+4.875u}
.param tr19={ta+tramp*1.9/vdd}
.param tpd={tconv+280n} twk={tpd+2u} tconv2={tconv+5.5u}

* ---- Supplies: the IP's own (avdd, dvdd: the current in power-down) and the bench's logic supply,
* which feeds every driver of the IP's inputs.
Vavdd avdd 0 PWL(0 0 {ta} 0 {te} {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})
Vdig vdig 0 PWL(0 0 50n {dvdd})

* ---- Clock 8 MHz (track while 1) and reset, through kit buffers with real edges.
Vclk clk_src 0 PULSE(0 {dvdd} 0 0.2n 0.2n 62.3n 125n)
Xbclk clk clk_src vdig 0 sg13g2_buf_4
Vrst rst_src 0 PWL(0 0 250n 0 251n {dvdd})
Xbrst rst_n rst_src vdig 0 sg13g2_buf_1

* ---- Mode inputs: pd high 30 ns into a track phase, so rh_cal must drop trk without a clock edge.
Vpd pd_src 0 PWL(0 0 {tpd} 0 {tpd+0.2n} {(1-retrim)*dvdd} {twk} {(1-retrim)*dvdd} {twk+0.2n} 0)
Xbpd pd pd_src vdig 0 sg13g2_buf_1
Vcreq creq_src 0 PWL(0 0 {tpd} 0 {tpd+0.2n} {retrim*dvdd} {tpd+300n} {retrim*dvdd} {tpd+300.2n} 0)
Xbcreq cal_req creq_src vdig 0 sg13g2_buf_1

* ---- Signal and reference. vin and vref follow avdd up to 1.9 V; vin is 2.4 V then 1.4 V for the
* two conversions from tconv and from tconv2, and 1.9 V (vref) otherwise.
Vsig vin_src 0 PWL(0 0 {ta} 0 {tr19} 1.9 {tconv+0.5n} 1.9 {tconv+1.5n} 2.4 {tconv+125.5n} 2.4
+ {tconv+126.5n} 1.4 {tconv+250.5n} 1.4 {tconv+251.5n} 1.9 {tconv2+0.5n} 1.9 {tconv2+1.5n} 2.4
+ {tconv2+125.5n} 2.4 {tconv2+126.5n} 1.4 {tconv2+250.5n} 1.4 {tconv2+251.5n} 1.9)
Rsig vin_src vin 1k
Vref vref_src 0 PWL(0 0 {ta} 0 {tr19} 1.9)
Rref vref_src vref 100

* ---- The IP. fb is tied to out at the CDAC.
Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok pd rh_top

* ---- The trim logic in co-simulation, bridged as in tah; its outputs drive the IP through kit buffers
* on the bench's logic supply, so that i(vdvdd) is the IP's own.
abclk [clk] [clk_d] bclk
.model bclk adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
abin [rst_n cmp bias_ok pd cal_req] [rst_d cmp_d ok_d pd_d creq_d] bin
.model bin adc_bridge in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p
acal [clk_d rst_d cmp_d ok_d pd_d creq_d] [trk_d trkr_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d rdy_d] rhcal
.model rhcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rh_cal"]
about [trk_d trkr_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d rdy_d] [trk_a trkr_a cal_a t5_a t4_a t3_a t2_a t1_a t0_a rdy_a] bout
.model bout dac_bridge out_low=0 out_high=1.0 out_undef=0.5 t_rise=0.2n t_fall=0.2n
Xbtrk trk trk_a vdig 0 sg13g2_buf_2
Xbtrr trk_r trkr_a vdig 0 sg13g2_buf_2
Xbcal cal cal_a vdig 0 sg13g2_buf_1
Xbt5 t5 t5_a vdig 0 sg13g2_buf_1
Xbt4 t4 t4_a vdig 0 sg13g2_buf_1
Xbt3 t3 t3_a vdig 0 sg13g2_buf_1
Xbt2 t2 t2_a vdig 0 sg13g2_buf_1
Xbt1 t1 t1_a vdig 0 sg13g2_buf_1
Xbt0 t0 t0_a vdig 0 sg13g2_buf_1
Xbrdy ready rdy_a vdig 0 sg13g2_buf_1
XCrdy ready 0 cparasitic C=10f

* ---- The CDAC as in tah: 2 pF behind a 3.3 V transmission gate, reset in the track phase to the
* opposite of the value held next (1.9 V around vref), connected from 4 ns after the hold edge.
* The ADC idles from pd's rise (or cal_req's) until two periods before tconv2, its CDAC held in reset.
Vcon conp 0 PULSE(0 1 {tconv-250n+66.5n} 0.3n 0.3n 57.7n 125n)
Vrs rsp 0 PULSE(1 0 {tconv-250n+64.3n} 0.3n 0.3n 61.7n 125n)
Vrun run 0 PWL(0 1 {tpd} 1 {tpd+0.2n} 0 {tconv2-250n} 0 {tconv2-250n+0.2n} 1)
Bcon con 0 V = v(avdd)*v(conp)*v(run)
Bconb conb 0 V = v(avdd)*(1 - v(conp)*v(run))
Brs rs 0 V = v(avdd)*(1 - (1 - v(rsp))*v(run))
Brsb rsb 0 V = v(avdd)*(1 - v(rsp))*v(run)
Vrl vrst_src 0 PWL(0 0 {ta} 0 {tr19} 1.9 {tconv+0.5n} 1.9 {tconv+1.5n} 1.4 {tconv+125.5n} 1.4
+ {tconv+126.5n} 2.4 {tconv+250.5n} 2.4 {tconv+251.5n} 1.9 {tconv2+0.5n} 1.9 {tconv2+1.5n} 1.4
+ {tconv2+125.5n} 1.4 {tconv2+126.5n} 2.4 {tconv2+250.5n} 2.4 {tconv2+251.5n} 1.9)
Rrl vrst_src vrst 100
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XMrn vrst rs cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMrp vrst rsb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam vddv={vdd}
.csparam dvddv={dvdd}
.csparam tconvv={tconv}
.csparam tpdv={tpd}
.csparam twkv={twk}
.csparam tconv2v={tconv2}
.csparam retrimv={retrim}

.control
save v(out) v(vin) v(clk) v(ready) v(bias_ok) v(cmp) v(trk) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vavdd) i(vdvdd)
let tstop = tconv2v + 0.26u
* reltol and KLU as in tah
option reltol=1e-3
option klu
tran 1n $&tstop 0 4n
let half = dvddv/2
let code = (v(t0) gt half) + 2*(v(t1) gt half) + 4*(v(t2) gt half) + 8*(v(t3) gt half) + 16*(v(t4) gt half) + 32*(v(t5) gt half)

* The trimmed part: ready 0.5 us before tconv, the code that the power-up trim found
* A part not trimmed 0.5 us before tconv would meet pd mid-trim and wake into a whole trim, so every
* figure of the wake or the re-trim is voided then.
meas tran t_rdy when v(ready)=$&half rise=1
let tlate = tconvv - 0.5u
let late = t_rdy gt tlate
if late
  echo "ready rose less than 0.5 us before the first conversions: the part was not trimmed in time"
end
let tb = tpdv - 5n
meas tran code_trim find code at=$&tb
print code_trim

* Held error 55 ns after the hold edges of two conversions from tstart
let nf0 = floor(tconvv/125n + 0.5) + 1
let err_before_mv = 0
let k = 0
while k lt 2
  let nf = nf0 + k
  meas tran tf when v(clk)=$&half fall=$&nf
  let ts = tf + 55n
  meas tran vo find v(out) at=$&ts
  meas tran vi find v(vin) at=$&tf
  let e = abs(vo - vi)*1e3
  if e gt err_before_mv
    let err_before_mv = e
  end
  let k = k + 1
end
print err_before_mv

if retrimv eq 0
  * Power-down: bias_ok, cmp and ready from 100 ns after pd rises; the IP's supply current over the
  * last microsecond of it
  let tp1 = tpdv + 100n
  meas tran bias_ok_pd_v max v(bias_ok) from=$&tp1 to=$&twkv
  meas tran cmp_pd_v max v(cmp) from=$&tp1 to=$&twkv
  meas tran ready_pd_v max v(ready) from=$&tp1 to=$&twkv
  let tp2 = twkv - 1u
  meas tran ia_pd avg i(vavdd) from=$&tp2 to=$&twkv
  meas tran id_pd avg i(vdvdd) from=$&tp2 to=$&twkv
  let i_pd_ua = (abs(ia_pd) + abs(id_pd))*1e6
  print i_pd_ua
  * trk must fall with pd, without waiting for a clock edge
  meas tran t_trk_off when v(trk)=$&half fall=1 td=$&tpdv
  let trk_off_ns = (t_trk_off - tpdv)*1e9
  print trk_off_ns

  * The wake: bias_ok and ready from pd's fall, the code kept
  meas tran t_ok when v(bias_ok)=$&half rise=1 td=$&twkv
  let t_ok_wake_us = (t_ok - twkv)*1e6
  print t_ok_wake_us
  meas tran t_rw when v(ready)=$&half rise=1 td=$&twkv
  let t_ready_wake_us = (t_rw - twkv)*1e6 + 1000*late
  print t_ready_wake_us
  let tw = tconv2v - 5n
  meas tran code_wake find code at=$&tw
  let code_change = abs(code_wake - code_trim) + 1000*late
  print code_wake
  print code_change
  * the kept code's offset, at the end of the hold phase before tconv2 (vin at vref)
  let toff = tconv2v - 3n
  meas tran vo_off find v(out) at=$&toff
  meas tran vi_off find v(vin) at=$&toff
  let offset_wake_mv = abs(vo_off - vi_off)*1e3 + 1000*late
  print offset_wake_mv

  * The first conversions after the wake
  let nf0 = floor(tconv2v/125n + 0.5) + 1
  let err_wake_mv = 0
  let k = 0
  while k lt 2
    let nf = nf0 + k
    meas tran tf when v(clk)=$&half fall=$&nf
    let ts = tf + 55n
    meas tran vo find v(out) at=$&ts
    meas tran vi find v(vin) at=$&tf
    let e = abs(vo - vi)*1e3
    if e gt err_wake_mv
      let err_wake_mv = e
    end
    let k = k + 1
  end
  let tlate = tconv2v - 250n
  if t_rw gt tlate
    echo "ready rose less than 2 clk periods before the wake's conversions"
    let err_wake_mv = 1000
  end
  print err_wake_mv
else
  * The re-trim: ready falls after cal_req and rises again with the fresh code
  meas tran t_rf when v(ready)=$&half fall=1 td=$&tpdv
  let ready_drop_ns = (t_rf - tpdv)*1e9
  print ready_drop_ns
  meas tran t_rr when v(ready)=$&half rise=1 td=$&t_rf
  let t_retrim_us = (t_rr - tpdv)*1e6 + 1000*late
  print t_retrim_us
  let tw = tconv2v - 5n
  meas tran code_retrim find code at=$&tw
  print code_retrim
  let toff = tconv2v - 3n
  meas tran vo_off find v(out) at=$&toff
  meas tran vi_off find v(vin) at=$&toff
  let offset_retrim_mv = abs(vo_off - vi_off)*1e3
  let tlate = tconv2v - 500n
  if t_rr gt tlate
    echo "ready rose less than 0.5 us before the offset is read"
    let offset_retrim_mv = 1000
  end
  if late
    let offset_retrim_mv = 1000
  end
  print offset_retrim_mv
end
.endc
