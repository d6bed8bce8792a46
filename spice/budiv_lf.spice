.subckt budiv_lf vctrl vss unit2 unit3 unit4 unit5

* ALWAYS IN USE
* Two units give 20 kOhm, 18 pF and, with the pump's output, the VCO's input, this wiring and the idle units, about 0.25 pF
xu0 vctrl vss budiv_lf_fixed
xu1 vctrl vss budiv_lf_fixed

* SWITCHED
xu2 vctrl vss unit2 budiv_lf_unit
xu3 vctrl vss unit3 budiv_lf_unit
xu4 vctrl vss unit4 budiv_lf_unit
xu5 vctrl vss unit5 budiv_lf_unit

* WIRE LOADS
* The trunk that joins the six units' top plates
XCW1 vctrl vss cparasitic c=10f
.ends budiv_lf

.subckt budiv_lf_fixed vctrl vss

* ZERO
* 40 kOhm in three legs of 51 um, so the resistor runs beside a 55 um plate
XR1 vctrl vz vss rppd w=1u l=51u b=2
* 9 pF in two plates of 3000 um2, under the 5625 um2 limit of one cap_cmim. MINUS is the Metal5 bottom plate.
XC1A vz vss cap_cmim w=54.72u l=54.72u
XC1B vz vss cap_cmim w=54.72u l=54.72u

* POLE
* 62 fF. The resistor's own capacitance adds about 10 fF at vctrl, and the pump's output, the VCO's input and
* the wiring add about 50 fF shared by the fixed units, so a unit gives about 0.1 pF. That constant share moves
* the pole from about 32 MHz with two units to about 50 MHz with six.
XC2 vctrl vss cap_cmim w=6.38u l=6.38u

* WIRE LOADS
XCW1 vz vss cparasitic c=5f
.ends budiv_lf_fixed

.subckt budiv_lf_unit vctrl vss on

* ZERO
* The same resistor and plates as a fixed unit, with their Metal5 bottom plates on the switch
XR1 vctrl vz vss rppd w=1u l=51u b=2
XC1A vz b1 cap_cmim w=54.72u l=54.72u
XC1B vz b1 cap_cmim w=54.72u l=54.72u

* POLE
XC2 vctrl b2 cap_cmim w=6.38u l=6.38u

* SWITCHES
* Gates swing to vdd with sources at vss, so the switches stay fully on at every corner.
* 185 Ohm at ss_cold adds under 0.5% to the unit's 43.6 kOhm there.
XMS1 b1 on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 860 Ohm with 62 fF puts a zero near 3 GHz, far above the pole
XMS2 b2 on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOTTOM PLATES
* Metal5 to substrate, estimated from the kit's 7.1 aF/um2 and 27.5 aF/um for Metal5 on a plate 0.6 um wider
* than the MIM on each side, plus the strap to the switch. An unused unit loads vctrl through R and this.
XCB1 b1 vss cparasitic c=60f
XCB2 b2 vss cparasitic c=2f

* WIRE LOADS
XCW1 vz vss cparasitic c=5f
XCW2 on vss cparasitic c=2f
.ends budiv_lf_unit
