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
* ib_cp always runs in the same two units, so a sink mirrors it at the same gate voltage in both bands.
* ib_cp also runs while en is low, so the balancer and every mirror are settled when en rises.
* Every NMOS on ib_cp is 8 um long, for matching and so the sinks keep a low overdrive at 0.3 V.
XMBD1 ib_cp ib_cp vss vss sg13_lv_nmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMBD2 ib_cp ib_cp vss vss sg13_lv_nmos w=12u l=8u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* BAND GATE
* Every sink that sets the pump current has a twin on ib_band, which follows ib_cp with band high and is
* grounded with band low, so the current doubles by the ratio of two equal devices
XMBP ib_cp band ib_band vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN ib_band bandb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DOWN
* The sinks never stop. Their current comes from out while dn is high and from vdd otherwise, so sd
* never falls to vss, where the long sinks' channel charge would be pulled out of vctrl at every pulse.
* Switches are wide enough to drop under 20 mV at 32 uA, so the sinks stay near saturation at 0.3 V.
XMSD out dn sd vss sg13_lv_nmos w=5.3u l=0.13u ng=1 as=1.802p ad=1.802p ps=11.28u pd=11.28u
* The dump device is narrow, so sd idles near the middle of the range
XMSE vdd dnb sd vss sg13_lv_nmos w=2.65u l=0.5u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u
* 16 uA per sink, so the low band's pump runs at 16 uA and the high band's at 32 uA.
* A wide finger gives more current per micron in the kit's model, and the sinks sit at a higher drain voltage
* than the diode, so they give about 1.3 times their width ratio. 27 um makes up for the source switches below.
XMDN sd ib_cp sm vss sg13_lv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
XMDNB sd ib_band st vss sg13_lv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
* The twin's source is switched by band as well. With only its gate grounded it still leaked 0.56 uA at ff_hot,
* and the high band gave 1.93 times the low band's current. A drain switch would add to the charge on sd.
* The main sink has an equal switch held on, so the two stay alike in the high band.
XMSM sm vdd vss vss sg13_lv_nmos w=10.6u l=0.13u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u
XMST st band vss vss sg13_lv_nmos w=10.6u l=0.13u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u
* Half-size dummy takes back the switch's channel charge from out
XMDD out dnb out vss sg13_lv_nmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u

* UP MIRROR
* The mirror runs at its full current all the time, so its gate never moves and the up current is there as soon as it is steered.
* 16 um2 PMOS hold the mirror's part of the sample mismatch near 0.6% rms, at the same current density as at 12 uA,
* and at 1.5 um they still saturate at 0.75 V and 1.08 V.
XMP1 pg pg vdd vdd sg13_lv_pmos w=10.6u l=1.5u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u
XMP2 d pg vdd vdd sg13_lv_pmos w=10.6u l=1.5u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u
* About 12 of the 16 uA
XMREF pg ib_cp vss vss sg13_lv_nmos w=19u l=8u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u
XMREFB pg ib_band vss vss sg13_lv_nmos w=19u l=8u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u

* UP TRIM
* About a quarter of the up current comes from a static PMOS set by the balancer, wide enough
* that vbal stays near 0.4 V when it has to carry the most, at ss in the high band
XMTP d vbal vdd vdd sg13_lv_pmos w=6.6u l=2u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u

* UP STEERING
* The source goes to out only while up is high and to vss otherwise, so no current reaches vctrl between pulses.
* Both PMOS see d at one threshold above vss at the low end of the range, where they act as cascodes.
XMSA d upb out vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The dump device is narrow, so d idles near the middle of the range
XMSB d up vss vdd sg13_lv_pmos w=2.65u l=0.3u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u

* REPLICA
* A copy of both paths with the switches held on, so x sits where the source and sink currents are equal
XMP1R pgr pgr vdd vdd sg13_lv_pmos w=10.6u l=1.5u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u
XMP2R dr pgr vdd vdd sg13_lv_pmos w=10.6u l=1.5u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u
XMREFR pgr ib_cp vss vss sg13_lv_nmos w=19u l=8u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u
XMREFRB pgr ib_band vss vss sg13_lv_nmos w=19u l=8u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u
XMTPR dr vbal vdd vdd sg13_lv_pmos w=6.6u l=2u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XMSAR dr vss x vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSDR x vdd sdr vss sg13_lv_nmos w=5.3u l=0.13u ng=1 as=1.802p ad=1.802p ps=11.28u pd=11.28u
XMDNR sdr ib_cp smr vss sg13_lv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
XMDNRB sdr ib_band str vss sg13_lv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
XMSMR smr vdd vss vss sg13_lv_nmos w=10.6u l=0.13u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u
XMSTR str band vss vss sg13_lv_nmos w=10.6u l=0.13u ng=1 as=3.604p ad=3.604p ps=21.88u pd=21.88u

* COMPENSATION
* The trim PMOS is the balancer's second stage, so a Miller capacitor across it splits the poles of vbal and x.
* It sits on this side of vbal, so that the loops bench breaks every path of the loop at one point.
* 2 pF holds the unity-gain frequency near 1 to 4 MHz, and 52 kOhm in series moves the capacitor's zero into the left half-plane
XCC vbal cz cap_cmim w=36.5u l=36.5u
XRZ cz x vss rppd w=0.5u l=100u b=0

* PRESET
* With en low out is pulled to about 0.42 vdd
XMPH ptop en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRT ptop pmid vss rppd w=0.5u l=67u b=0
XRB pmid vss vss rppd w=0.5u l=48u b=0
* Two switches in series keep their off-state leakage on out low
XMPS1 out enb ps vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS2 ps enb pmid vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCW1 out vss cparasitic c=5f
XCW2 pg vss cparasitic c=2f
XCW3 sd vss cparasitic c=1f
XCW4 x vss cparasitic c=2f
XCW5 pgr vss cparasitic c=2f
XCW6 ib_cp vss cparasitic c=3f
XCW7 bandb vss cparasitic c=1f
XCW8 enb vss cparasitic c=1f
XCW9 pmid vss cparasitic c=1f
XCW10 sdr vss cparasitic c=1f
XCW11 ib_band vss cparasitic c=2f
XCW12 ptop vss cparasitic c=1f
XCW13 ps vss cparasitic c=1f
XCW14 d vss cparasitic c=2f
XCW15 dr vss cparasitic c=1f
XCW16 vbal vss cparasitic c=2f
XCW17 cz vss cparasitic c=1f
XCW18 sm vss cparasitic c=1f
XCW19 st vss cparasitic c=1f
XCW20 smr vss cparasitic c=1f
XCW21 str vss cparasitic c=1f
.ends budiv_cp_core

.subckt budiv_cp_bal vdd vss ib_cp x out vbal

* INPUT PAIRS
* Complementary pairs, because out spans 0.3 to 0.75 V and neither device type covers it alone at ss and -40 C
* Input gates on out are kept under 0.5 um2 each for leakage
XMNPB pb ib_cp vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB pb pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNT tn ib_cp vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA na out tn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB nl x tn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPT tp pb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA pa out tp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB pl x tp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PAIR LOADS
* Every pair drain sits on a diode and reaches vbal only through mirrors, so a pair near vbal's level
* cannot lose its drain headroom and latch the loop, and a pair cut off at one end of the range adds nothing
XMPLNA na na vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPLNB nl nl vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNLPA pa pa vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNLPB pl pl vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TURNAROUND
* The out-side currents are turned once more, so that all four pair currents act on vbal with the same sign
XMPNA nm na vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNNM nm nm vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNPA pm pa vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPPM pm pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT MIRRORS
* x-side currents source into vbal, out-side currents sink from it
XMPOB vbal nl vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPOA vbal pm vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNOA vbal nm vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNOB vbal pl vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW1 pb vss cparasitic c=1f
XCW2 tn vss cparasitic c=1f
XCW3 tp vss cparasitic c=1f
XCW4 nl vss cparasitic c=1f
XCW5 pl vss cparasitic c=1f
XCW6 na vss cparasitic c=1f
XCW7 pa vss cparasitic c=1f
XCW8 nm vss cparasitic c=1f
XCW9 pm vss cparasitic c=1f
.ends budiv_cp_bal
