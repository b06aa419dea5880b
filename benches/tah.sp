tah: Robin-Hold powers up, trims itself with rh_cal acting (d_cosim, Icarus), then tracks and holds

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2
* The timeline: tramp is the only parameter (make slow_ramp runs it at 100 us).
.param tramp=1u
.param ta=0.625u te={ta+tramp} tconv={te+4.875u}
* the reference and the signal follow avdd up to 1.9 V and stay there, as from a regulator
.param tr19={ta+tramp*1.9/vdd}

* ---- Supplies: the IP's (avdd, dvdd: power_mw) and the bench's own logic supply for its drivers.
Vavdd avdd 0 PWL(0 0 {ta} 0 {te} {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})
Vdig vdig 0 PWL(0 0 50n {dvdd})

* ---- Clock 8 MHz (track while 1) and reset, through kit buffers with real edges.
Vclk clk_src 0 PULSE(0 {dvdd} 0 0.2n 0.2n 62.3n 125n)
Xbclk clk clk_src vdig 0 sg13g2_buf_4
Vrst rst_src 0 PWL(0 0 250n 0 251n {dvdd})
Xbrst rst_n rst_src vdig 0 sg13g2_buf_1

* ---- Signal and reference sources. vin and vref rise with avdd; from tconv vin is 2.4 V, 1.4 V, 2.4 V..
* changing 0.5..1.5 ns into each track phase.
Vsig vin_src 0 PWL(0 0 {ta} 0 {tr19} 1.9 {tconv+0.5n} 1.9 {tconv+1.5n} 2.4 {tconv+125.5n} 2.4
+ {tconv+126.5n} 1.4 {tconv+250.5n} 1.4 {tconv+251.5n} 2.4 {tconv+375.5n} 2.4 {tconv+376.5n} 1.4
+ {tconv+500.5n} 1.4 {tconv+501.5n} 2.4 {tconv+625.5n} 2.4 {tconv+626.5n} 1.4 {tconv+750.5n} 1.4
+ {tconv+751.5n} 2.4 {tconv+875.5n} 2.4 {tconv+876.5n} 1.4 {tconv+1000.5n} 1.4)
Rsig vin_src vin 1k
Vref vref_src 0 PWL(0 0 {ta} 0 {tr19} 1.9)
Rref vref_src vref 100

* ---- The IP. fb is tied to out at the CDAC.
Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok pd rh_top

* ---- Mode inputs: normal operation throughout
Vpd pd 0 0
Vcreq cal_req 0 0

* ---- The trim logic: bridges with stated thresholds into rh_cal, and its outputs out through kit buffers.
* clk: one threshold at 0.55 V (a band would give Icarus two rising edges, 0 -> x -> 1).
* rst_n, cmp, bias_ok: 0 below 0.45 V, 1 above 0.65 V, unknown between (dvdd 1.08..1.32 V), so a
* mid-level decision reaches rh_cal as x.
abclk [clk] [clk_d] bclk
.model bclk adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
abin [rst_n cmp bias_ok pd cal_req] [rst_d cmp_d ok_d pd_d creq_d] bin
.model bin adc_bridge in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p
acal [clk_d rst_d cmp_d ok_d pd_d creq_d] [trk_d trkr_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d rdy_d] rhcal
.model rhcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rh_cal"]
about [trk_d trkr_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d rdy_d] [trk_a trkr_a cal_a t5_a t4_a t3_a t2_a t1_a t0_a rdy_a] bout
.model bout dac_bridge out_low=0 out_high=1.0 out_undef=0.5 t_rise=0.2n t_fall=0.2n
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

* ---- The CDAC (the ADC's, the buffer's load): 2 pF cap_cmim behind a 3.3 V transmission gate
* (about 100 Ohm), reset during the track phase to vrst, 1 V from the value that is held next.
* Connected from 4 ns after the hold edge (t_nov) to 0.5 ns before the next track phase.
* The ADC converts only once the buffer is ready: it starts two cycles before tconv (ready must have
* risen 0.5 us before tconv). The reset level is 1.9 V until tconv, then 1.4 V, 2.4 V, 1.4 V.. (the opposite of
* the value held next).
* The ADC's switch drivers run from avdd: 0..1 shapes scaled by v(avdd), so no gate sits above an
* unpowered avdd before the ramp (at ff_cold that state stopped the simulator).
Vcon conp 0 PULSE(0 1 {tconv-250n+66.5n} 0.3n 0.3n 57.7n 125n)
Vrs rsp 0 PULSE(1 0 {tconv-250n+64.3n} 0.3n 0.3n 61.7n 125n)
Bcon con 0 V = v(avdd)*v(conp)
Bconb conb 0 V = v(avdd)*(1 - v(conp))
Brs rs 0 V = v(avdd)*v(rsp)
Brsb rsb 0 V = v(avdd)*(1 - v(rsp))
Vrl vrst_src 0 PWL(0 0 {ta} 0 {tr19} 1.9 {tconv+0.5n} 1.9 {tconv+1.5n} 1.4 {tconv+125.5n} 1.4
+ {tconv+126.5n} 2.4 {tconv+250.5n} 2.4 {tconv+251.5n} 1.4 {tconv+375.5n} 1.4 {tconv+376.5n} 2.4
+ {tconv+500.5n} 2.4 {tconv+501.5n} 1.4 {tconv+625.5n} 1.4 {tconv+626.5n} 2.4 {tconv+750.5n} 2.4
+ {tconv+751.5n} 1.4 {tconv+875.5n} 1.4 {tconv+876.5n} 2.4 {tconv+1000.5n} 2.4)
* The reset level's own source resistance (the ADC's reference buffer)
Rrl vrst_src vrst 100
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XMrn vrst rs cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMrp vrst rsb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam vddv={vdd}
.csparam dvddv={dvdd}
.csparam tev={te}
.csparam tconvv={tconv}

.control
save v(out) v(vin) v(clk) v(trk) v(xdut.trk_h) v(cal) v(ready) v(bias_ok) v(cmp) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vavdd) i(vdvdd)
let tstop = tconvv + 0.51u
* reltol 1e-3 (1e-4 elsewhere) halves this deck's CPU time, which the 52 runs of CI need; at tt and
* ss_cold it moves the offsets by 20 to 60 uV and err_max by 60 uV. KLU gives the same figures as the
* default solver in a quarter of the time at -40 C; elsewhere it broke the operating points of the
* loop bench and the start-up ramp at ff_cold (doc/design-notes.md).
option reltol=1e-3
option klu
tran 1n $&tstop 0 4n
let half = dvddv/2
* Before avdd: nothing may claim a bias or a trim.
meas tran bias_ok_pre_v max v(bias_ok) from=0.35u to=0.6u
meas tran ready_pre_v max v(ready) from=0.35u to=0.6u
* Ready after the end of the avdd ramp.
meas tran t_rdy when v(ready)=$&half rise=1
let t_ready_us = (t_rdy - tev)*1e6
print t_ready_us
* Before trim: the last hold phase of WAIT at code 32 ends one half period before cal rises. The sample
* is taken 3.5 ns before that end, clear of the CDAC switch's turn-off (0.5 ns before the end).
meas tran t_cal when v(cal)=$&half rise=1
let t_raw = t_cal - 66n
meas tran vo_raw find v(out) at=$&t_raw
meas tran vi_raw find v(vin) at=$&t_raw
let offset_raw_signed_mv = (vo_raw - vi_raw)*1e3
let offset_raw_mv = abs(offset_raw_signed_mv)
print offset_raw_signed_mv
print offset_raw_mv
* After trim: the end of the last hold phase at vin = vref, 3 ns before tconv (clear of the CDAC's edge).
let toff = tconvv - 3n
meas tran vo_off find v(out) at=$&toff
meas tran vi_off find v(vin) at=$&toff
let offset_signed_mv = (vo_off - vi_off)*1e3
let offset_mv = abs(offset_signed_mv)
* The trim code that rh_cal settled on.
let trim_code = (v(t0)[length(v(t0))-1] gt half) + 2*(v(t1)[length(v(t1))-1] gt half) + 4*(v(t2)[length(v(t2))-1] gt half) + 8*(v(t3)[length(v(t3))-1] gt half) + 16*(v(t4)[length(v(t4))-1] gt half) + 32*(v(t5)[length(v(t5))-1] gt half)
print trim_code
* Four conversions: the hold edges are clk's falls number tconv/125 ns + 1 .. + 4 at the port.
let nf0 = floor(tconvv/125n + 0.5) + 1
let err_max_mv = 0
let k = 0
while k lt 4
  let nf = nf0 + k
  meas tran tf when v(clk)=$&half fall=$&nf
  let ts = tf + 55n
  meas tran vo find v(out) at=$&ts
  meas tran vi find v(vin) at=$&tf
  let e = abs(vo - vi)*1e3
  * R6: the sampling gate opens (its drive trk_h falls through vdd/2) within 3 ns of the hold edge.
  if k eq 0
    let hv = vddv/2
    meas tran tg when v(xdut.trk_h)=$&hv fall=1 td=$&tf
    let gate_open_ns = (tg - tf)*1e9
    print gate_open_ns
    * The part of it after rh_top's trk pin (shifter and gate drive). The routed clk-to-trk of rh_cal
    * takes the place of the bench's stand-in ahead of that pin (bridges, buffer).
    meas tran ttrk when v(trk)=$&half fall=1 td=$&tf
    let gate_path_ns = (tg - ttrk)*1e9
    print gate_path_ns
  end
  if e gt err_max_mv
    let err_max_mv = e
  end
  let k = k + 1
end
* A trim that ends too late to leave 0.5 us at vref before the conversions voids the figures.
let tlate = tconvv - 0.5u
if t_rdy gt tlate
  echo "ready rose less than 0.5 us before the conversions: the offset and conversion figures are not those of a trimmed part"
  let err_max_mv = 1000
  let offset_mv = 1000
end
print err_max_mv
print offset_signed_mv
print offset_mv
* Power from both IP supplies while converting (rh_cal's own logic is not simulated in transistors).
let tp = tconvv + 0.5u
meas tran ia avg i(vavdd) from=$&tconvv to=$&tp
meas tran id avg i(vdvdd) from=$&tconvv to=$&tp
let power_mw = -(ia*vddv + id*dvddv)*1e3
print power_mw
.endc
.end
