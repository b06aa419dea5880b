settle: Robin-Hold's hold settling into the 2 pF CDAC, reset 1 V away, both directions

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2

Vavdd avdd 0 PWL(0 0 0.5u {vdd})
Vdvdd dvdd 0 {dvdd}
Vdig vdig 0 {dvdd}
Vref vref_src 0 PWL(0 0 0.5u 1.9)
Rref vref_src vref 100

* Sampling clock: track 2.0000-2.0625 us, hold to 2.3125 us; track to 2.375 us, hold to 2.625 us.
Vtk trk_src 0 PWL(0 0 2.0u 0 2.0002u {dvdd} 2.0625u {dvdd} 2.0627u 0 2.3125u 0 2.3127u {dvdd} 2.375u {dvdd} 2.3752u 0)
Xbtrk trk trk_src vdig 0 sg13g2_buf_2
* vin: 2.4 V for the first sample, 1.4 V for the second, changing at the start of each track phase.
Vsig vin_src 0 PWL(0 0 0.5u 2.4 2.3125u 2.4 2.3135u 1.4)
Rsig vin_src vin 1k

* Mode inputs through kit buffers: trim off, code 32.
Vhi hi 0 {dvdd}
Vlo lo 0 0
Xbtrr trk_r lo vdig 0 sg13g2_buf_2
Xbcal cal lo vdig 0 sg13g2_buf_1
Xbt5 t5 hi vdig 0 sg13g2_buf_1
Xbt4 t4 lo vdig 0 sg13g2_buf_1
Xbt3 t3 lo vdig 0 sg13g2_buf_1
Xbt2 t2 lo vdig 0 sg13g2_buf_1
Xbt1 t1 lo vdig 0 sg13g2_buf_1
Xbt0 t0 lo vdig 0 sg13g2_buf_1

Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok 0 rh_top
XCcmp cmp 0 cparasitic C=5f
XCok bias_ok 0 cparasitic C=5f

* The CDAC: reset during the track phase to 1 V from the value held next, connected 4 ns after the
* hold edge (the source's edge is at 2.0625 and 2.375 us; the buffer adds about 0.1 ns).
Vcon con 0 PWL(0 0 2.0666u 0 2.0669u {vdd} 2.3120u {vdd} 2.3123u 0 2.3791u 0 2.3794u {vdd})
Vconb conb 0 PWL(0 {vdd} 2.0666u {vdd} 2.0669u 0 2.3120u 0 2.3123u {vdd} 2.3791u {vdd} 2.3794u 0)
Vrs rs 0 PWL(0 0 1.9u 0 1.9003u {vdd} 2.0640u {vdd} 2.0643u 0 2.3135u 0 2.3138u {vdd} 2.3766u {vdd} 2.3769u 0)
Vrsb rsb 0 PWL(0 {vdd} 1.9u {vdd} 1.9003u 0 2.0640u 0 2.0643u {vdd} 2.3135u {vdd} 2.3138u 0 2.3766u 0 2.3769u {vdd})
Vrl vrst_src 0 PWL(0 0 0.5u 1.4 2.3125u 1.4 2.3135u 2.4)
* The reset level's own source resistance (the ADC's reference buffer)
Rrl vrst_src vrst 100
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XMrn vrst rs cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMrp vrst rsb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam dvddv={dvdd}

.control
save v(out) v(trk) v(cdac)
* KLU as the linear solver: the same figures to the printed digit as the default solver at ss_cold,
* in a quarter of the time or less.
option klu
tran 0.2n 2.64u
let half = dvddv/2
let k = 1
while k lt 3
  meas tran th when v(trk)=$&half fall=$&k
  let tf = th + 240n
  let t55 = th + 55n
  meas tran vfin find v(out) at=$&tf
  meas tran v55 find v(out) at=$&t55
  let err_55ns_mv = abs(v55 - vfin)*1e3
  print err_55ns_mv
  * Settling: the last time the error exceeds 0.5 mV, searched backwards from the final value.
  let eabs = abs(v(out) - vfin)
  meas tran tlast when eabs=0.5m cross=last from=$&th to=$&tf
  let t_settle_ns = (tlast - th)*1e9
  print t_settle_ns
  * Slew: the CDAC pulls out towards its reset level; the extreme of that jump, then 75 % -> 25 % on the way back (second crossings).
  let tc = th + 4n
  let tc2 = th + 40n
  if k eq 1
    meas tran vext min v(out) from=$&tc to=$&tc2
  else
    meas tran vext max v(out) from=$&tc to=$&tc2
  end
  let v75 = vfin + 0.75*(vext - vfin)
  let v25 = vfin + 0.25*(vext - vfin)
  meas tran t75 when v(out)=$&v75 cross=2 from=$&tc
  meas tran t25 when v(out)=$&v25 cross=2 from=$&tc
  let sr_vus = abs(0.5*(vext - vfin)/(t25 - t75))/1e6
  print sr_vus
  let k = k + 1
end
.endc
.end
