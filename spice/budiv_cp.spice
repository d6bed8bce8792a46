.subckt budiv_cp vdd vss up upb dn dnb band en ib_cp out

* The balancer is a subcircuit of its own, so that the loops bench can open its loop at vbal
xcore vdd vss up upb dn dnb band en ib_cp out x vbal budiv_cp_core
xbal vdd vss ib_cp x out vbal budiv_cp_bal
.ends budiv_cp

.subckt budiv_cp_core vdd vss up upb dn dnb band en ib_cp out x vbal

* LOGIC
XMIB1 bandb band vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIB2 bandb band vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIE1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIE2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS DIODE
* Two units take the 10 uA of ib_cp with band low and one unit with band high, so every sink on ib_cp doubles with band
XMBD1 ib_cp ib_cp vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBD2 bd2 ib_cp vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBS ib_cp bandb bd2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBOFF ib_cp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DOWN
* Switches are wide enough to drop under 20 mV, so the sinks stay near saturation at 0.3 V
XMSD out dn sd vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Sinks run at the diode's current density and are long for matching
XMDN sd ib_cp vss vss sg13_lv_nmos w=9.7u l=4u ng=1 as=3.298p ad=3.298p ps=20.08u pd=20.08u
* Half-size dummy takes back the switch's channel charge from out
XMDD out dnb out vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UP
* The keep sink holds about 1 uA in the mirror, so pg stays near its on level between pulses and the up current rises within the reset pulse
XMP1 pg pg vdd vdd sg13_lv_pmos w=8u l=0.75u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 out pg vdd vdd sg13_lv_pmos w=8u l=0.75u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMK pg ib_cp vss vss sg13_lv_nmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSU pg up su vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDU pg upb pg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The fixed sink carries about 70% of the reference current and the trim sink the rest, set by the balancer
XMREF su ib_cp vss vss sg13_lv_nmos w=6.8u l=4u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XMTRIM su vbal vss vss sg13_lv_nmos w=2.9u l=4u ng=1 as=0.986p ad=0.986p ps=6.48u pd=6.48u
* The cancel sink takes the keep current that the mirror passes to out
XMC out ib_cp vss vss sg13_lv_nmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* REPLICA
* A copy of both paths with the switches held on, so x sits where the source and sink currents are equal
XMP1R pgr pgr vdd vdd sg13_lv_pmos w=8u l=0.75u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2R x pgr vdd vdd sg13_lv_pmos w=8u l=0.75u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMKR pgr ib_cp vss vss sg13_lv_nmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMSUR pgr vdd sur vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREFR sur ib_cp vss vss sg13_lv_nmos w=6.8u l=4u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XMTRIMR sur vbal vss vss sg13_lv_nmos w=2.9u l=4u ng=1 as=0.986p ad=0.986p ps=6.48u pd=6.48u
XMSDR x vdd sdr vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDNR sdr ib_cp vss vss sg13_lv_nmos w=9.7u l=4u ng=1 as=3.298p ad=3.298p ps=20.08u pd=20.08u
XMCR x ib_cp vss vss sg13_lv_nmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Dominant pole of the balancer loop, large enough to hold 57 degrees at ff where the vbal pole nears crossover
XCX x vss cap_cmim w=45u l=45u

* PRESET
* With en low the pump has no bias and out is pulled to about 0.42 vdd
XMPH ptop en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRT ptop pmid vss rppd w=0.5u l=67u b=0
XRB pmid vss vss rppd w=0.5u l=48u b=0
* Two switches in series keep their off-state leakage on out low
XMPS1 out enb ps vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS2 ps enb pmid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCW1 out vss cparasitic c=5f
XCW2 pg vss cparasitic c=2f
XCW3 su vss cparasitic c=1f
XCW4 sd vss cparasitic c=1f
XCW5 x vss cparasitic c=2f
XCW6 pgr vss cparasitic c=2f
XCW7 ib_cp vss cparasitic c=3f
XCW8 bandb vss cparasitic c=1f
XCW9 enb vss cparasitic c=1f
XCW10 pmid vss cparasitic c=1f
XCW11 sur vss cparasitic c=1f
XCW12 sdr vss cparasitic c=1f
XCW13 bd2 vss cparasitic c=1f
XCW14 ptop vss cparasitic c=1f
XCW15 ps vss cparasitic c=1f
.ends budiv_cp_core

.subckt budiv_cp_bal vdd vss ib_cp x out vbal

* INPUT PAIRS
* Complementary pairs, because out spans 0.3 to 0.75 V and neither device type covers it alone at ss and -40 C
* Input gates on out are kept under 0.5 um2 each for leakage
XMNPB pb ib_cp vss vss sg13_lv_nmos w=1.12u l=4u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMPB pb pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNT tn ib_cp vss vss sg13_lv_nmos w=1.12u l=4u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMNA na x tn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB nl out tn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT tp pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA pa x tp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB pl out tp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PAIR LOADS
* Every pair drain sits on a diode and reaches vbal only through mirrors, so a pair near vbal's level
* cannot lose its drain headroom and latch the loop, and a pair cut off at one end of the range adds nothing
XMPLNA na na vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPLNB nl nl vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNLPA pa pa vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNLPB pl pl vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TURNAROUND
* The x-side currents are turned once more, so that all four pair currents act on vbal with the same sign
XMPNA nm na vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNNM nm nm vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNPA pm pa vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPPM pm pm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT MIRRORS
* out-side currents source into vbal, x-side currents sink from it
XMPOB vbal nl vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPOA vbal pm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNOA vbal nm vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNOB vbal pl vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT
* The amplifier's output current runs into a diode, so vbal is a low-impedance node and x holds the only slow pole
XMPBASE vbal pb vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMVD vbal vbal vss vss sg13_lv_nmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* WIRE LOADS
XCW1 vbal vss cparasitic c=3f
XCW2 pb vss cparasitic c=1f
XCW3 tn vss cparasitic c=1f
XCW4 tp vss cparasitic c=1f
XCW5 nl vss cparasitic c=1f
XCW6 pl vss cparasitic c=1f
XCW7 na vss cparasitic c=1f
XCW8 pa vss cparasitic c=1f
XCW9 nm vss cparasitic c=1f
XCW10 pm vss cparasitic c=1f
.ends budiv_cp_bal
