cmp: Robin-Hold's trim comparator, its threshold in trim mode against the unity-gain offset

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2
.param calon=0 s=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
.param tdec=61.5n
.param tf=162.5n

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vsig vin_src 0 1.9
Rsig vin_src vin 1k
Vref vref_src 0 PWL(0 1.9 {tf+2n} 1.9 {tf+2.2n} {1.9+s})
Rref vref_src vref 100

* ---- mode and code through kit buffers
Vtrk trk_src 0 {(1-calon)*dvdd}
Vtrr trr_src 0 PWL(0 {calon*dvdd} {tf} {calon*dvdd} {tf+0.2n} 0)
Vcal cal_src 0 {calon*dvdd}
Vt0 t0_src 0 {b0*dvdd}
Vt1 t1_src 0 {b1*dvdd}
Vt2 t2_src 0 {b2*dvdd}
Vt3 t3_src 0 {b3*dvdd}
Vt4 t4_src 0 {b4*dvdd}
Vt5 t5_src 0 {b5*dvdd}
Xbtrk trk trk_src dvdd 0 sg13g2_buf_2
Xbtrr trk_r trr_src dvdd 0 sg13g2_buf_2
Xbcal cal cal_src dvdd 0 sg13g2_buf_1
Xbt0 t0 t0_src dvdd 0 sg13g2_buf_1
Xbt1 t1 t1_src dvdd 0 sg13g2_buf_1
Xbt2 t2 t2_src dvdd 0 sg13g2_buf_1
Xbt3 t3 t3_src dvdd 0 sg13g2_buf_1
Xbt4 t4 t4_src dvdd 0 sg13g2_buf_1
Xbt5 t5 t5_src dvdd 0 sg13g2_buf_1

Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok rh_top
* rh_cal's input flops and wires
XCcmp cmp 0 cparasitic C=10f
XCok bias_ok 0 cparasitic C=10f

* ---- the CDAC (2 pF behind its gate): on out in normal mode; while trimming held at its reset level
* by its reset gate, as in tah
Vcon con 0 {(1-calon)*vdd}
Vconb conb 0 {calon*vdd}
Vrs rs 0 {calon*vdd}
Vrsb rsb 0 {(1-calon)*vdd}
Vrl vrst_src 0 1.9
* The reset level's own source resistance (the ADC's reference buffer)
Rrl vrst_src vrst 100
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XMrn vrst rs cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMrp vrst rsb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam tdecv={tdec}
.csparam tfv={tf}
.csparam dvddv={dvdd}

.control
save v(xdut.hold) v(out) v(vref) v(cmp)
* Values carried from one analysis to the next live in variables (each analysis opens a new plot).
let tread = tfv + tdecv
set tread = "$&tread"
let half = dvddv/2
set half = "$&half"

* Unity gain at codes 32 and 31.
alterparam calon=0
reset
op
let dug = v(xdut.hold) - v(out)
set d32 = "$&dug"
alterparam b5=0
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
op
let dug = v(xdut.hold) - v(out)
let ug_off_mv = ($d32 + dug)/2*1e3
set ug_off = "$&ug_off_mv"
print ug_off_mv

* Trim mode at code 32: bisection over the step s; cmp = 1 means d above the threshold.
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam calon=1
set slo = -0.006
set shi = 0.006
set done = 1
set d_one = 0
set d_zero = 0
set k = 0
repeat 14
  if $k eq 0
    set sv = "$slo"
  else
    if $k eq 1
      set sv = "$shi"
    else
      let mid = ($slo + $shi)/2
      set sv = "$&mid"
    end
  end
  alterparam s = $sv
  reset
  tran 0.1n $tread 0 0.5n
  let dv = v(xdut.hold) - v(vref)
  meas tran vc find v(cmp) at=$tread
  meas tran dd find dv at=$tread
  if vc gt $half
    set slo = "$sv"
    set d_one = "$&dd"
    if $k eq 1
      echo "cmp high at the largest step: the threshold lies outside the search"
      set done = 0
    end
  else
    set shi = "$sv"
    set d_zero = "$&dd"
    if $k eq 0
      echo "cmp low at the smallest step: the threshold lies outside the search"
      set done = 0
    end
  end
  let kn = $k + 1
  set k = "$&kn"
end
if $done eq 1
  let cmp_thr_mv = ($d_one + $d_zero)/2*1e3
  let cmp_err_mv = abs(cmp_thr_mv - $ug_off)
else
  let cmp_thr_mv = 1000
  let cmp_err_mv = 1000
end
print cmp_thr_mv
print cmp_err_mv
.endc
.end
