gate: Robin-Hold's sampling gate and hold node, Ron and the hold node's capacitance

.include ../ip/rh_tgate.sp
.include ../ip/rh_hold.sp
.param vdd=3.3 dvdd=1.2

Vavdd avdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* ---- Ron: a gate held on between two levels 10 mV apart, at 1.4, 1.9 and 2.4 V
Va1 a1 0 1.405
Vb1 b1 0 1.395
X1 avdd 0 a1 b1 on off rh_tgate
Va2 a2 0 1.905
Vb2 b2 0 1.895
X2 avdd 0 a2 b2 on off rh_tgate
Va3 a3 0 2.405
Vb3 b3 0 2.395
X3 avdd 0 a3 b3 on off rh_tgate

* ---- the hold node as rh_top has it: rh_hold, the main and the replica gate (both open) and the
* node's own wire load. 1 GOhm to 1.9 V sets its level and adds 1e-4 of the admittance at 1 MHz.
Vsig vin 0 1.9
Vrep vrep 0 1.9
Xgm avdd 0 vin hold off on rh_tgate
Xgr avdd 0 vrep hold off on rh_tgate
Xch hold 0 rh_hold
XCwh hold 0 cparasitic C=5f
Rlevel hold vin 1G
Ihold 0 hold DC 0 AC 1

.control
op
let ron = abs(0.01/i(va1)) + abs(0.01/i(va2)) + abs(0.01/i(va3))
let ron_kohm = ron/3/1e3
print ron_kohm

* The hold node's capacitance from its admittance at 1 MHz, where the capacitor's 1/(wC) (about
* 100 kOhm) is far below the gates' leakage.
ac lin 1 1meg 1meg
let chold_pf = imag(1/v(hold))/(2*pi*real(frequency))*1e12
print chold_pf
.endc
.end
