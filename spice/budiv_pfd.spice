.subckt budiv_pfd vdd vss ref fb en up upb dn dnb

* REFERENCE FLOP
* Stage one precharges au while ref is low, and reset pulls it low. The series reset PMOS avoids a fight while en holds reset.
XMP0U pu rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1U au ref pu vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1U au rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2U bu au vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2U bu ref nu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3U nu au vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FEEDBACK FLOP
XMP0D pd rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1D ad fb pd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1D ad rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2D bd ad vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2D bd fb nd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3D nd ad vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT INVERTERS
XMPU1 up bu vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNU1 up bu vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPU2 upb up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNU2 upb up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD1 dn bd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMND1 dn bd vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPD2 dnb dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 dnb dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET
* rsta is high while both flops are set or while en is low
XMPR1 rsta bu rs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2 rs bd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR3 rsta en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR1 rsta bu re vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR2 rsta bd re vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR3 re en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET DELAY
* Long-channel inverters stretch the overlap of up and dn to cover the pump's turn-on at ss
XMPY1 rsd rsta vdd vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNY1 rsd rsta vss vss sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPY2 rst rsd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY2 rst rsd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCW1 au vss cparasitic c=1f
XCW2 bu vss cparasitic c=1f
XCW3 ad vss cparasitic c=1f
XCW4 bd vss cparasitic c=1f
XCW5 up vss cparasitic c=3f
XCW6 upb vss cparasitic c=3f
XCW7 dn vss cparasitic c=3f
XCW8 dnb vss cparasitic c=3f
XCW9 rsta vss cparasitic c=1f
XCW10 rsd vss cparasitic c=1f
XCW11 rst vss cparasitic c=2f
.ends budiv_pfd
