* rh_lscmp: trim comparator's down-shifter, auto-zeroed once a bit

.subckt rh_lscmp avdd dvdd vss nb in az off out pd_hb
* ---- input coupling and auto-zero
* Cac: 50 fF from the OTA output. While az is high MNI is diode-connected, so g stores MNI's gate
*      voltage at the pull-up current and the decision threshold lands on wherever out was
*      equalised, not on a fixed trip about 1 V below it.
XCac in g cap_cmim w=7.5u l=7.5u
* Saz: NMOS, driven from 3.3 V with g near 1.4 V, so it conducts at every corner; small, so its
*      release charge (about 0.5 fC) moves g by a few mV, which out covers in a few mV more.
XSaz a az g vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* Soff: holds g at vss outside trim mode, so cmp is a defined 0 and the op needs no node set.
XSoff g off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* ---- input stage
* MNI/MND: as in rh_lsdn, input device over a diode, both w=2u l=1u.
XMNI a   g   s1   vss  sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMND s1  s1  vss  vss  sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* MNB/MPB/MPL: pull-up of a, about 2 uA (nb copy of 4 uA, halved by the PMOS mirror), 4x rh_lsdn's,
*      so that a slews 0.3 V in about 5 ns once the input has moved.
XMNB pg  nb  vss  vss  sg13_hv_nmos w=1.6u l=2u ng=1 as=0.61p ad=0.61p ps=4u pd=4u
XMPB pg  pg  avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPL a   pg  avdd avdd sg13_hv_pmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* CA: a follows a fast avdd ramp, so b stays low (see rh_lsdn).
XCA  avdd a  cap_cmim w=3.8u l=3.8u
* MPD: holds a at avdd in power-down, so cmp is a defined 0 (see rh_lsdn).
XMPD a   pd_hb avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* ---- output stages
XMBP b   a   avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMBN b   a   vss  vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMCP c   b   dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMCN c   b   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMDP out c   dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMDN out c   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* ---- estimated wire loads
XCw1 out vss cparasitic C=10f
XCw2 g   vss cparasitic C=2f
.ends rh_lscmp
