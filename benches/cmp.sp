cmp: Robin-Hold's trim comparator, its threshold in trim mode against the unity-gain offset

.include ../ip/rh_top.sp
.param vdd=3.3 dvdd=1.2 first=1 span=2m resolution=16u
.param calon=0 s=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
* rh_cal decides on cmp as its synchroniser takes it at the second rising clk edge after the replica
* gate's release (187.5 ns at 8 MHz); the first flop sees it at the first edge (62.5 ns). Both reads
* are 1 ns early: trk_r leaves rh_cal up to 0.29 ns after clk's fall (flow bench, slow corner), and the
* flop's setup time is at most 0.4 ns at the slow library corner.
.param tdec=186.5n tfirst=61.5n
.param tf=162.5n

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vsig vin_src 0 1.9
Rsig vin_src vin 1k
Vref vref_src 0 PWL(0 1.9 {tf+2n} 1.9 {tf+2.2n} {1.9+s})
Rref vref_src vref 100

* ---- mode and code through kit buffers
* Trim mode is entered from normal mode 1 ns into the run, as rh_cal enters it: the operating point
* is then always the unity-gain one, which converges where the trim mode's own did not (ss_bcs_cold).
Vtrk trk_src 0 PWL(0 {dvdd} 1n {dvdd} 1.2n {(1-calon)*dvdd})
Vtrr trr_src 0 PWL(0 0 1n 0 1.2n {calon*dvdd} {tf} {calon*dvdd} {tf+0.2n} 0)
Vcal cal_src 0 PWL(0 0 1n 0 1.2n {calon*dvdd})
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

Xdut avdd dvdd 0 vin vref out out trk trk_r cal t0 t1 t2 t3 t4 t5 cmp bias_ok 0 rh_top

* Latches at the states that normal mode and the code set, and the bias running with bias_ok high,
* so that the operating point converges directly at every corner and crossing.
.nodeset v(xdut.xlstrk.y)=0 v(xdut.xlstrk.z)={vdd}
.nodeset v(xdut.xlstrr.y)={vdd} v(xdut.xlstrr.z)=0
.nodeset v(xdut.xlscal.y)={vdd} v(xdut.xlscal.z)=0
.nodeset v(xdut.xcore.xls0.y)={(1-b0)*vdd} v(xdut.xcore.xls0.z)={b0*vdd}
.nodeset v(xdut.xcore.xls1.y)={(1-b1)*vdd} v(xdut.xcore.xls1.z)={b1*vdd}
.nodeset v(xdut.xcore.xls2.y)={(1-b2)*vdd} v(xdut.xcore.xls2.z)={b2*vdd}
.nodeset v(xdut.xcore.xls3.y)={(1-b3)*vdd} v(xdut.xcore.xls3.z)={b3*vdd}
.nodeset v(xdut.xcore.xls4.y)={(1-b4)*vdd} v(xdut.xcore.xls4.z)={b4*vdd}
.nodeset v(xdut.xcore.xls5.y)={(1-b5)*vdd} v(xdut.xcore.xls5.z)={b5*vdd}
.nodeset v(xdut.xbias.x)=0 v(xdut.xbias.okb)=0 v(xdut.ok_h)={vdd}
* rh_cal's input flops and wires
XCcmp cmp 0 cparasitic C=10f
XCok bias_ok 0 cparasitic C=10f

* ---- the CDAC (2 pF behind its gate): on out in normal mode; from the entry into trim mode held at
* its reset level by its reset gate, as in tah
Vcon con 0 PWL(0 {vdd} 1n {vdd} 1.2n {(1-calon)*vdd})
Vconb conb 0 PWL(0 0 1n 0 1.2n {calon*vdd})
Vrs rs 0 PWL(0 0 1n 0 1.2n {calon*vdd})
Vrsb rsb 0 PWL(0 {vdd} 1n {vdd} 1.2n {(1-calon)*vdd})
Vrl vrst_src 0 1.9
* The reset level's own source resistance (the ADC's reference buffer)
Rrl vrst_src vrst 100
XMcn out con cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMcp out conb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XMrn vrst rs cdac 0 sg13_hv_nmos w=40u l=0.45u ng=8 as=3.4p ad=3.4p ps=50u pd=50u
XMrp vrst rsb cdac avdd sg13_hv_pmos w=80u l=0.45u ng=16 as=6.8p ad=6.8p ps=100u pd=100u
XCdac cdac 0 cap_cmim w=36.5u l=36.5u

.csparam tdecv={tdec}
.csparam tfirstv={tfirst}
.csparam firstv={first}
.csparam resolutionv={resolution}
.csparam spanv={span}
.csparam tfv={tf}
.csparam dvddv={dvdd}

.control
save v(xdut.hold) v(out) v(vref) v(cmp)
* noopiter: operating points start with gmin stepping. A plain Newton start from zero reached NaN on
* its first iteration at ss_hot, which spoiled every later step.
option noopiter
* KLU as the linear solver: the same figures to the printed digit as the default solver at ss_cold,
* in a quarter of the time or less.
option klu
* Values carried from one analysis to the next live in variables (each analysis opens a new plot).
let tread = tfv + tdecv
set tread = "$&tread"
let tread1 = tfv + tfirstv
set tread1 = "$&tread1"
* d is read once the step is in, before the comparator moves: once it has decided, its own swing
* kicks the hold node by up to about 2 mV by the read instants (most likely mr through M1's Cgd).
let tstep = tfv + 3n
set tstep = "$&tstep"
let half = dvddv/2
set half = "$&half"
set first = "$&firstv"

* Unity gain at codes 32 and 31, read at the start of a short transient: the op command reached NaN at
* ss_hot with KLU, where a transient's own operating point converges.
alterparam calon=0
reset
tran 0.1n 0.5n
let dug = v(xdut.hold)[0] - v(out)[0]
set d32 = "$&dug"
alterparam b5=0
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 0.1n 0.5n
let dug = v(xdut.hold)[0] - v(out)[0]
let ug_off_mv = ($d32 + dug)/2*1e3
set ug_off = "$&ug_off_mv"
print ug_off_mv

* TRIM MODE AT CODE 32
* vref steps by s after the release, so the comparator sees d = v(hold) - v(vref), about -s plus the
* replica's pedestal. cmp = 1 means d above the threshold, so cmp is high at the lower end of s.
* Two brackets over s, one for each read, searched around the unity-gain balance: each transient
* halves the wider bracket and also narrows the other one wherever its step falls inside it, so the
* two searches share their steps until the thresholds part.
alterparam b5=1
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
alterparam calon=1
let centre = -$ug_off*1e-3
let edge = centre - spanv
set lo = "$&edge"
set lo1 = "$&edge"
let edge = centre + spanv
set hi = "$&edge"
set hi1 = "$&edge"
* The search ends when both brackets are narrower than the resolution (4 mV / 2^8 by default, 16 uV,
* about 5 % of cmp_centred's limit).
set width = "$&resolutionv"
set good = 1
set d_one = 0
set d_zero = 0
set d_one1 = 0
set d_zero1 = 0
set k = 0
set open = 1
while $open eq 1
  if $k eq 0
    set sv = "$lo"
  else
    if $k eq 1
      set sv = "$hi"
    else
      let w = $hi - $lo
      let w1 = ($hi1 - $lo1)*$first
      if w1 gt w
        let mid = ($lo1 + $hi1)/2
      else
        let mid = ($lo + $hi)/2
      end
      set sv = "$&mid"
    end
  end
  alterparam s = $sv
  reset
  * A 2 ns step limit gives the thresholds of the 0.5 ns one to 1 uV at tt in four fifths of the time.
  tran 0.1n $tread 0 2n
  let dv = v(xdut.hold) - v(vref)
  meas tran dd find dv at=$tstep
  meas tran vc find v(cmp) at=$tread
  meas tran vc1 find v(cmp) at=$tread1
  if $sv ge $lo
    if $sv le $hi
      if vc gt $half
        set lo = "$sv"
        set d_one = "$&dd"
        if $k eq 1
          set good = 0
        end
      else
        set hi = "$sv"
        set d_zero = "$&dd"
        if $k eq 0
          set good = 0
        end
      end
    end
  end
  if $sv ge $lo1
    if $sv le $hi1
      if vc1 gt $half
        set lo1 = "$sv"
        set d_one1 = "$&dd"
        if $k eq 1
          set good = 0
        end
      else
        set hi1 = "$sv"
        set d_zero1 = "$&dd"
        if $k eq 0
          set good = 0
        end
      end
    end
  end
  let kn = $k + 1
  set k = "$&kn"
  let w = $hi - $lo
  let w1 = ($hi1 - $lo1)*$first
  if w le $width
    if w1 le $width
      set open = 0
    end
  end
  if $good eq 0
    set open = 0
  end
  if $k ge 30
    set open = 0
  end
end
let steps = $k
print steps

* Thresholds in d and their distance from the unity-gain balance. cmp_vth_mv is the signed threshold
* that the model takes: the comparator turns where hold - vref + ug_off - cmp_vth_mv = 0.
if $good eq 0
  echo "cmp does not turn inside the search, span either side of the unity-gain balance"
end
let w = $hi - $lo
let w1 = ($hi1 - $lo1)*$first
if w gt $width
  set good = 0
end
if w1 gt $width
  set good = 0
end
if $good eq 1
  let cmp_thr_mv = ($d_one + $d_zero)/2*1e3
  let cmp_err_mv = abs(cmp_thr_mv - $ug_off)
  let cmp_vth_mv = $ug_off - cmp_thr_mv
  print cmp_thr_mv
  print cmp_err_mv
  print cmp_vth_mv
  if $first eq 1
    let cmp_first_thr_mv = ($d_one1 + $d_zero1)/2*1e3
    let cmp_first_err_mv = abs(cmp_first_thr_mv - $ug_off)
    let cmp_thr_diff_mv = abs(cmp_thr_mv - cmp_first_thr_mv)
    print cmp_first_thr_mv
    print cmp_first_err_mv
    print cmp_thr_diff_mv
  end
else
  let cmp_thr_mv = 1000
  let cmp_err_mv = 1000
  print cmp_thr_mv
  print cmp_err_mv
  if $first eq 1
    let cmp_first_err_mv = 1000
    let cmp_thr_diff_mv = 1000
    print cmp_first_err_mv
    print cmp_thr_diff_mv
  end
end
let cmp_tread_ns = tdecv*1e9
print cmp_tread_ns
.endc
.end
