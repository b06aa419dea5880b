sine: Robin-Hold powers up, trims itself with rh_cal acting (d_cosim, Icarus), then samples a full-scale sine

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2
* The timeline of tah (power-up, trim, ready 0.5 us before tconv), then the sine from tconv.
.param tramp=1u
.param ta=0.625u te={ta+tramp} tconv={te+4.875u}
.param tr19={ta+tramp*1.9/vdd}
* Coherent sampling at 8 MS/s: cycles periods of the input in count held samples (cycles odd, so
* coprime with count = 64; make sine_sweep sets it with --at).
.param cycles=3 count=64
.param fin={cycles/(count*125n)} w={2*3.141592653589793*fin}

* ---- Supplies: the IP's (avdd, dvdd) and the bench's own logic supply for its drivers.
Vavdd avdd 0 PWL(0 0 {ta} 0 {te} {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})
Vdig vdig 0 PWL(0 0 50n {dvdd})

* ---- Clock 8 MHz (track while 1) and reset, through kit buffers with real edges.
Vclk clk_src 0 PULSE(0 {dvdd} 0 0.2n 0.2n 62.3n 125n)
Xbclk clk clk_src vdig 0 sg13g2_buf_4
Vrst rst_src 0 PWL(0 0 250n 0 251n {dvdd})
Xbrst rst_n rst_src vdig 0 sg13g2_buf_1

* ---- Signal and reference sources. vin and vref follow avdd up to 1.9 V as in tah; from tconv vin is
* 1.9 + 0.5 sin(w (t - tconv)), 1.4..2.4 V. One source each, behind its own resistance.
Bsig vin_src 0 V = 1.9*min(max((time - ta)/(tr19 - ta), 0), 1) + (time > tconv ? 0.5*sin(w*(time - tconv)) : 0)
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

* ---- The CDAC (the ADC's, the buffer's load): 2 pF cap_cmim behind a 3.3 V transmission gate, reset
* during the track phase and connected from 4 ns after the hold edge (t_nov) to 0.5 ns before the next
* track phase, with the switch drives of tah.
* The reset level is the far end of 1.4..2.4 V from the value held next: 1.4 V for a sample above
* 1.9 V, 2.4 V below, so every conversion starts 0.5..1 V away against the signal. It is 1.9 V until
* tconv and moves in 1 ns, 0.5..1.5 ns into each track phase as tah's does. The value held next is
* the sine 63 ns into the cycle (clk's fall at the port, about 62.8 ns).
Vcon conp 0 PULSE(0 1 {tconv-250n+66.5n} 0.3n 0.3n 57.7n 125n)
Vrs rsp 0 PULSE(1 0 {tconv-250n+64.3n} 0.3n 0.3n 61.7n 125n)
Bcon con 0 V = v(avdd)*v(conp)
Bconb conb 0 V = v(avdd)*(1 - v(conp))
Brs rs 0 V = v(avdd)*v(rsp)
Brsb rsb 0 V = v(avdd)*(1 - v(rsp))
.param tsw={tconv+0.5n}
.func far(k) {k < 0 ? 1.9 : 1.9 - 0.5*sgn(sin(w*(k*125n + 63n)))}
.func slot(t) {floor((t - tsw)/125n)}
.func blend(t) {min(max((t - tsw - slot(t)*125n)/1n, 0), 1)}
Brl vrst_src 0 V = time < tsw ? 1.9 : far(slot(time))*blend(time) + far(slot(time) - 1)*(1 - blend(time))
* The reset level's own source resistance (the ADC's reference buffer)
Rrl vrst_src vrst 100
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XMrn vrst rs cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMrp vrst rsb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam dvddv={dvdd}
.csparam tconvv={tconv}
.csparam countv={count}
.csparam finv={fin}

.control
save v(out) v(clk) v(ready)
let tstop = tconvv + countv*125n + 70n
* reltol and KLU as in tah (doc/design-notes.md, CI time)
option reltol=1e-3
option klu
tran 1n $&tstop 0 4n
let half = dvddv/2
meas tran t_rdy when v(ready)=$&half rise=1
* The samples: count hold edges from the first after tconv (clk's falls at the port), out read
* 55 ns after each.
let nf0 = floor(tconvv/125n + 0.5) + 1
let hold_s = vector(countv)
let out_v = vector(countv)
let k = 0
while k lt countv
  let nf = nf0 + k
  meas tran tf when v(clk)=$&half fall=$&nf
  let ts = tf + 55n
  meas tran vo find v(out) at=$&ts
  let hold_s[k] = tf
  let out_v[k] = vo
  let k = k + 1
end
* A trim that ends less than 0.5 us before the sine writes no record, so the fit fails.
let tlate = tconvv - 0.5u
if t_rdy gt tlate
  echo "ready rose less than 0.5 us before the sine: no record"
else
  let fin_hz = vector(countv)*0 + finv
  set tplot = $curplot
  setplot new
  let index = vector(countv)
  setscale index
  let hold_s = {$tplot}.hold_s
  let out_v = {$tplot}.out_v
  let fin_hz = {$tplot}.fin_hz
  set wr_singlescale
  set wr_vecnames
  wrdata sine_record.txt hold_s out_v fin_hz
end
.endc
.end
