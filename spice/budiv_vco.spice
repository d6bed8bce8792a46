.subckt budiv_vco vdd vss vctrl band en ib_vco clk_vco

* ENABLE AND BAND
XMPE enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNE enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPBS bandb band vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNBS bandb band vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS INPUT
* The kit's width effect moves a 4.8 to 8 um mirror ratio from 0.47 to 0.53 over the corners,
* so every mirror here is built of equal fingers and sized by their count
XMNB ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMNBOFF ib_vco enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REFERENCES
* The taps follow vdd, so the pair centres drop with the supply as the ring slows
XRT vdd vrb vss rppd w=0.5u l=360u b=0
XRM vrb vra vss rppd w=0.5u l=88u b=0
XRC vra vrc vss rppd w=0.5u l=96u b=0
XRB vrc nr vss rppd w=0.5u l=256u b=0
* no divider current while en is low
XMNR nr en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* THRESHOLD-REFERENCED CURRENT
* Two stacked diodes less the follower's Vgs leave one Vgs across XRY. The converter's
* full scale then rises at the slow and cold corners, where the ring needs more current
XMPX x2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMX2 x2 x2 x1 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=8.04u pd=5.36u
XMX1 x1 x1 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=8.04u pd=5.36u
XMY pv x2 y vss sg13_lv_nmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
XRY y vss vss rppd w=0.5u l=102u b=0
XMPV pv pv vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
* tail reference, 5 uA at tt
XMPV2 nt pv vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
XMNT nt nt vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
XMPVOFF pv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNTOFF nt enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PAIR A
* wide pair near weak inversion keeps its tails saturated at 1.08 V and -40 C
XMA1 na vctrl sa1 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA2 vdd vra sa2 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* degeneration sets the low slope, so Kvco falls as the sheet resistance rises
XRDA sa1 sa2 vss rppd w=0.5u l=44u b=0
XMTA1 sa1 nt vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
XMTA2 sa2 nt vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u

* PAIR B
* centred higher with a narrower range, it adds slope where pair A saturates
XMB1 na vctrl sb1 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB2 vdd vrb sb2 vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRDB sb1 sb2 vss rppd w=0.5u l=19u b=0
XMTB1 sb1 nt vss vss sg13_lv_nmos w=3u l=2u ng=3 as=0.68p ad=0.68p ps=3.36u pd=3.36u
XMTB2 sb2 nt vss vss sg13_lv_nmos w=3u l=2u ng=3 as=0.68p ad=0.68p ps=3.36u pd=3.36u

* HIGH-BAND STEP
* A steep pair at 0.32 vdd adds a fixed current in band 1 from about 0.45 V,
* so the high band's bottom stays near the low band's while its top doubles
XMC1 nc vctrl sc1 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 vdd vrc sc2 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRDC sc1 sc2 vss rppd w=0.5u l=10u b=0
XMTC1 sc1 nt tc vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
XMTC2 sc2 nt tc vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
XMSC tc band vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC nc nc vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMPC2 vbn nc vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMPCOFF nc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT MIRROR
* a third of the pairs' current in band 0, two thirds in band 1
XMPA na na vdd vdd sg13_lv_pmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=10.72u pd=8.04u
XMO0 vbn na vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMO1 n1 na vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMPSW vbn bandb n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAOFF na en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STACK BIAS
* ib_vco biases the diode stack of the threshold-referenced current
XMNP pb ib_vco vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
XMPP pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMPPOFF pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FLOOR
* keeps the ring running at any control voltage. It follows the threshold-referenced current,
* which falls at the fast and hot corners, where the ring runs quickest on the same current.
* Fingers of 1.85 um against pv's 2 um trim it to 0.46 of that current, for the low band's
* bottom at ff_cold. Less raises Kvco at 300 MHz at tt past 0.85 GHz/V
XMPF vbn pv vdd vdd sg13_lv_pmos w=7.4u l=1u ng=4 as=1.887p ad=1.258p ps=7.74u pd=5.16u

* STARVING BIAS
* diodes carry a quarter of the starving current, to save power
XMNN vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM vbp vbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNOFF vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPOFF vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RING
* switches 2 um and 1 um so the stages stay close to current-limited without loading the ring
XMPS1 sp1 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP1 r1 r5 sp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 r1 r5 sn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS1 sn1 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS2 sp2 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP2 r2 r1 sp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 r2 r1 sn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS2 sn2 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS3 sp3 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP3 r3 r2 sp3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 r3 r2 sn3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS3 sn3 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS4 sp4 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP4 r4 r3 sp4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 r4 r3 sn4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS4 sn4 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS5 sp5 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP5 r5 r4 sp5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5 r5 r4 sn5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS5 sn5 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u

* RING HOLD
XMPH1 r1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH2 r2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH3 r3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNH4 r4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPH5 r5 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT COMPARATOR
* Compares the last stage's input with its output, so the clock edges fall where r4 and r5 cross.
* Those crossings split the period evenly whatever the ring's rise and fall, which a gate's threshold
* on the slow ring edges does not. The pairs are complementary because one crossing sits near
* the NMOS pair's threshold and the other near the PMOS pair's
XMD1 da r4 st vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMD2 db r5 st vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMDL1 da da vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDL2 db da vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ1 qa r4 sq vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMQ2 db r5 sq vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
XMQL1 qa qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQL2 db qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tails at half a stage's starving current, so the comparator's delay scales with the period
XMDT st vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
XMQT sq vbp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=7.36u pd=3.68u
* holds db low while both tails are off
XMNDOFF db enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT BUFFER
* a low threshold on db offsets the pin buffer, which lengthens the high phase by about a point
XMPI oi db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI oi db vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMPO1 ob oi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO2 ob en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO1 ob oi no vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO2 no en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPO3 clk_vco ob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNO3 clk_vco ob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* WIRE LOADS
XCW1 enb vss cparasitic c=2f
XCW2 bandb vss cparasitic c=1f
XCW3 ib_vco vss cparasitic c=2f
XCW4 vrb vss cparasitic c=2f
XCW5 vra vss cparasitic c=2f
XCW6 nr vss cparasitic c=1f
XCW7 sa1 vss cparasitic c=1f
XCW8 sa2 vss cparasitic c=1f
XCW9 sb1 vss cparasitic c=1f
XCW10 sb2 vss cparasitic c=1f
XCW11 nc vss cparasitic c=1f
XCW12 sc1 vss cparasitic c=1f
XCW13 sc2 vss cparasitic c=1f
XCW14 tc vss cparasitic c=0.5f
XCW15 vrc vss cparasitic c=2f
XCW16 na vss cparasitic c=2f
XCW17 n1 vss cparasitic c=1f
XCW18 pb vss cparasitic c=1f
XCW19 x2 vss cparasitic c=1f
XCW20 x1 vss cparasitic c=1f
XCW21 y vss cparasitic c=1f
XCW22 pv vss cparasitic c=2f
XCW23 nt vss cparasitic c=2f
XCW24 vbn vss cparasitic c=5f
XCW25 vbp vss cparasitic c=5f
XCW26 r1 vss cparasitic c=2f
XCW27 r2 vss cparasitic c=2f
XCW28 r3 vss cparasitic c=2f
XCW29 r4 vss cparasitic c=2f
XCW30 r5 vss cparasitic c=2f
XCW31 sp1 vss cparasitic c=0.5f
XCW32 sp2 vss cparasitic c=0.5f
XCW33 sp3 vss cparasitic c=0.5f
XCW34 sp4 vss cparasitic c=0.5f
XCW35 sp5 vss cparasitic c=0.5f
XCW36 sn1 vss cparasitic c=0.5f
XCW37 sn2 vss cparasitic c=0.5f
XCW38 sn3 vss cparasitic c=0.5f
XCW39 sn4 vss cparasitic c=0.5f
XCW40 sn5 vss cparasitic c=0.5f
XCW41 ob vss cparasitic c=1f
XCW42 no vss cparasitic c=0.5f
XCW43 clk_vco vss cparasitic c=5f
XCW44 da vss cparasitic c=1f
XCW45 db vss cparasitic c=1f
XCW46 st vss cparasitic c=1f
XCW47 qa vss cparasitic c=1f
XCW48 sq vss cparasitic c=1f
XCW49 oi vss cparasitic c=1f
.ends budiv_vco
