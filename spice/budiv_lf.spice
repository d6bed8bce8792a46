.subckt budiv_lf vctrl vss

* ZERO
* 10 kOhm and 35 pF put the zero at 0.45 MHz
XR1 vctrl vz vss rppd w=1u l=38.6u b=0
* Five plates of 7 pF, each under the 5625 um2 limit of one cap_cmim
XC1A vz vss cap_cmim w=68.4u l=68.4u
XC1B vz vss cap_cmim w=68.4u l=68.4u
XC1C vz vss cap_cmim w=68.4u l=68.4u
XC1D vz vss cap_cmim w=68.4u l=68.4u
XC1E vz vss cap_cmim w=68.4u l=68.4u

* POLE
* With the pump output, the VCO input and the wiring this makes about 0.5 pF on vctrl
XC2 vctrl vss cap_cmim w=16.3u l=16.3u

* WIRE LOADS
XCW1 vctrl vss cparasitic c=10f
XCW2 vz vss cparasitic c=5f
.ends budiv_lf
