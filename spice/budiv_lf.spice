.subckt budiv_lf vctrl vss

* ZERO
* 20 kOhm and 18 pF put the zero at 0.44 MHz
XR1 vctrl vz vss rppd w=1u l=77.6u b=0
* Three plates of 6 pF, each under the 5625 um2 limit of one cap_cmim
XC1A vz vss cap_cmim w=63.2u l=63.2u
XC1B vz vss cap_cmim w=63.2u l=63.2u
XC1C vz vss cap_cmim w=63.2u l=63.2u

* POLE
* With the pump's output (about 22 fF), the VCO's input and the wiring this makes about 0.2 pF on vctrl
XC2 vctrl vss cap_cmim w=10.1u l=10.1u

* WIRE LOADS
XCW1 vctrl vss cparasitic c=10f
XCW2 vz vss cparasitic c=5f
.ends budiv_lf
