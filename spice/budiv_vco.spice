.subckt budiv_vco vdd vss vctrl band en ib_vco clk_vco

* ENABLE AND BAND
XMPE enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNE enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPBS bandb band vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNBS bandb band vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS INPUT
* Every device on ib_vco and ptl is a 0.5 um by 1 um finger at 1.25 uA. Equal fingers keep the ratios over the
* corners, and the small gates let both lines settle within 50 ns of en.
* 10 uA from the bias block in eight fingers
XMNB ib_vco ib_vco vss vss sg13_lv_nmos w=4u l=1u ng=8 as=0.85p ad=0.68p ps=5.9u pd=4.72u
XMNBOFF ib_vco enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAIL REFERENCE
* 10 uA into ptl, twice the slew from vdd of the first cut
XMNP ptl ib_vco vss vss sg13_lv_nmos w=4u l=1u ng=8 as=0.85p ad=0.68p ps=5.9u pd=4.72u
XMPTL ptl ptl vdd vdd sg13_lv_pmos w=4u l=1u ng=8 as=0.85p ad=0.68p ps=5.9u pd=4.72u
XMPTOFF ptl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAPS
* Eleven taps 80 mV apart at 1.2 V, from 0.09 V to 0.89 V. They are fractions of vdd, so the curve moves down
* with the supply as the ring slows. The 5 uA ladder stays on while en is low, so the taps have settled when it rises.
XRL0 t1 vss vss rppd w=0.5u l=35.25u b=0
XRL1 t2 t1 vss rppd w=0.5u l=31.33u b=0
XRL2 t3 t2 vss rppd w=0.5u l=31.33u b=0
XRL3 t4 t3 vss rppd w=0.5u l=31.33u b=0
XRL4 t5 t4 vss rppd w=0.5u l=31.33u b=0
XRL5 t6 t5 vss rppd w=0.5u l=31.33u b=0
XRL6 t7 t6 vss rppd w=0.5u l=31.33u b=0
XRL7 t8 t7 vss rppd w=0.5u l=31.33u b=0
XRL8 t9 t8 vss rppd w=0.5u l=31.33u b=0
XRL9 t10 t9 vss rppd w=0.5u l=31.33u b=0
XRL10 t11 t10 vss rppd w=0.5u l=31.33u b=0
XRL11 vdd t11 vss rppd w=0.5u l=121.42u b=0

* LOW PAIRS
* Each pair hands its tail to nq as vctrl rises past its tap. The tails grow from tap to tap so that the sum
* rises e-fold every 0.26 V of vctrl at tt, which keeps Kvco nearly proportional to the frequency.
* PMOS pairs take the taps up to 0.49 V, where an NMOS pair's tail has no headroom at 1.08 V.
* one 1.25 uA finger per tail unit, pair devices 2 um by 0.3 um a finger, near weak inversion
XMPT1 ps1 ptl vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPP1 vss vctrl ps1 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQ1 nq t1 ps1 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPT2 ps2 ptl vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPP2 vss vctrl ps2 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQ2 nq t2 ps2 vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPT3 ps3 ptl vdd vdd sg13_lv_pmos w=1u l=1u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u
XMPP3 vss vctrl ps3 vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMPQ3 nq t3 ps3 vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u

XMPT4 ps4 ptl vdd vdd sg13_lv_pmos w=1u l=1u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u
XMPP4 vss vctrl ps4 vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u
XMPQ4 nq t4 ps4 vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=5.36u pd=2.68u

XMPT5 ps5 ptl vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.51p ad=0.34p ps=3.54u pd=2.36u
XMPP5 vss vctrl ps5 vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.04p ad=1.36p ps=8.04u pd=5.36u
XMPQ5 nq t5 ps5 vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=2.04p ad=1.36p ps=8.04u pd=5.36u

XMPT6 ps6 ptl vdd vdd sg13_lv_pmos w=4u l=1u ng=8 as=0.85p ad=0.68p ps=5.9u pd=4.72u
XMPP6 vss vctrl ps6 vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
XMPQ6 nq t6 ps6 vdd sg13_lv_pmos w=16u l=0.3u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u

* LOW PAIRS SUM
* 2 um by 1 um fingers keep nq low enough for the PMOS pairs at ss_cold
XMNQ nq nq vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
XMNQ2 na nq vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
XMNQOFF nq enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HIGH PAIRS
* Short 0.3 um pair devices keep the load on vctrl small. The top tap's tail is cut back from the exponential,
* so the current flattens above about 0.9 V and the ceiling stays low.
* NMOS pairs from 0.57 V, where their tails keep 0.1 V at ss_cold; the same fingers as the PMOS pairs
XMNT7 ns7 ib_vco vss vss sg13_lv_nmos w=5.5u l=1u ng=11 as=1.02p ad=1.02p ps=7.08u pd=7.08u
XMNP7 na vctrl ns7 vss sg13_lv_nmos w=22u l=0.3u ng=11 as=4.08p ad=4.08p ps=16.08u pd=16.08u
XMNQ7 vdd t7 ns7 vss sg13_lv_nmos w=22u l=0.3u ng=11 as=4.08p ad=4.08p ps=16.08u pd=16.08u

XMNT8 ns8 ib_vco vss vss sg13_lv_nmos w=7u l=1u ng=14 as=1.36p ad=1.19p ps=9.44u pd=8.26u
XMNP8 na vctrl ns8 vss sg13_lv_nmos w=28u l=0.3u ng=14 as=5.44p ad=4.76p ps=21.44u pd=18.76u
XMNQ8 vdd t8 ns8 vss sg13_lv_nmos w=28u l=0.3u ng=14 as=5.44p ad=4.76p ps=21.44u pd=18.76u

XMNT9 ns9 ib_vco vss vss sg13_lv_nmos w=10u l=1u ng=20 as=1.87p ad=1.7p ps=12.98u pd=11.8u
XMNP9 na vctrl ns9 vss sg13_lv_nmos w=40u l=0.3u ng=20 as=7.48p ad=6.8p ps=29.48u pd=26.8u
XMNQ9 vdd t9 ns9 vss sg13_lv_nmos w=40u l=0.3u ng=20 as=7.48p ad=6.8p ps=29.48u pd=26.8u

XMNT10 ns10 ib_vco vss vss sg13_lv_nmos w=13u l=1u ng=26 as=2.38p ad=2.21p ps=16.52u pd=15.34u
XMNP10 na vctrl ns10 vss sg13_lv_nmos w=52u l=0.3u ng=26 as=9.52p ad=8.84p ps=37.52u pd=34.84u
XMNQ10 vdd t10 ns10 vss sg13_lv_nmos w=52u l=0.3u ng=26 as=9.52p ad=8.84p ps=37.52u pd=34.84u

XMNT11 ns11 ib_vco vss vss sg13_lv_nmos w=16.5u l=1u ng=33 as=2.89p ad=2.89p ps=20.06u pd=20.06u
XMNP11 na vctrl ns11 vss sg13_lv_nmos w=66u l=0.3u ng=33 as=11.56p ad=11.56p ps=45.56u pd=45.56u
XMNQ11 vdd t11 ns11 vss sg13_lv_nmos w=66u l=0.3u ng=33 as=11.56p ad=11.56p ps=45.56u pd=45.56u

* FLOOR
* 2.5 uA into na keeps the ring running below the lowest tap in both bands
XMNF na ib_vco vss vss sg13_lv_nmos w=1u l=1u ng=2 as=0.34p ad=0.17p ps=2.36u pd=1.18u
* 1.25 uA straight into vbn keeps the low band's bottom above 100 MHz at ss_cold, where the vco bench
* needs 11 edges within 220 ns
XMPF vbn ptl vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT MIRROR
* 10 of 24 fingers in the low band, all 24 in the high band. Wide fingers leave the outputs saturated with
* vbn near 0.87 V at the high band's top at ss_cold.
* 24 fingers keep the diode near weak inversion at the top current, about 100 uA
XMPA na na vdd vdd sg13_lv_pmos w=48u l=1u ng=24 as=8.84p ad=8.16p ps=34.84u pd=32.16u
XMO0 vbn na vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.08p ad=3.4p ps=16.08u pd=13.4u
XMO1 n1 na vdd vdd sg13_lv_pmos w=28u l=1u ng=14 as=5.44p ad=4.76p ps=21.44u pd=18.76u
* four fingers, an estimated 20 mV drop at the high band top
XMPSW vbn bandb n1 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=8.04u pd=5.36u
XMPAOFF na en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STARVING BIAS
* diodes carry a quarter of the starving current, to save power
XMNN vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM vbp vbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNOFF vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPOFF vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RING
* Switches of 6 um and 3 um against 4 um starving devices keep the stages current-limited. At a fixed current
* the ring's frequency then spreads 1.33 to 1.46 to 1 over the corners, against 1.7 to 1 with 2 um and 1 um switches.
XMPS1 sp1 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP1 r1 r5 sp1 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN1 r1 r5 sn1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNS1 sn1 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS2 sp2 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP2 r2 r1 sp2 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN2 r2 r1 sn2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNS2 sn2 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS3 sp3 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP3 r3 r2 sp3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN3 r3 r2 sn3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNS3 sn3 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS4 sp4 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP4 r4 r3 sp4 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN4 r4 r3 sn4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNS4 sn4 vbn vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=5.04u pd=3.36u
XMPS5 sp5 vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=11.04u pd=7.36u
XMP5 r5 r4 sp5 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN5 r5 r4 sn5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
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
* tails at a fifth of a stage's starving current, enough for the comparator's own small load
XMDT st vbn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMQT sq vbp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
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
XCW3 ib_vco vss cparasitic c=10f
XCW4 ptl vss cparasitic c=5f
XCW5 t1 vss cparasitic c=2f
XCW6 t2 vss cparasitic c=2f
XCW7 t3 vss cparasitic c=2f
XCW8 t4 vss cparasitic c=2f
XCW9 t5 vss cparasitic c=2f
XCW10 t6 vss cparasitic c=2f
XCW11 t7 vss cparasitic c=2f
XCW12 t8 vss cparasitic c=2f
XCW13 t9 vss cparasitic c=2f
XCW14 t10 vss cparasitic c=2f
XCW15 t11 vss cparasitic c=2f
XCW16 ps1 vss cparasitic c=1f
XCW17 ps2 vss cparasitic c=1f
XCW18 ps3 vss cparasitic c=1f
XCW19 ps4 vss cparasitic c=1f
XCW20 ps5 vss cparasitic c=1f
XCW21 ps6 vss cparasitic c=1f
XCW22 nq vss cparasitic c=5f
XCW23 ns7 vss cparasitic c=1f
XCW24 ns8 vss cparasitic c=1f
XCW25 ns9 vss cparasitic c=1f
XCW26 ns10 vss cparasitic c=1f
XCW27 ns11 vss cparasitic c=1f
XCW28 na vss cparasitic c=10f
XCW29 n1 vss cparasitic c=2f
XCW30 vbn vss cparasitic c=8f
XCW31 vbp vss cparasitic c=8f
XCW32 r1 vss cparasitic c=2f
XCW33 r2 vss cparasitic c=2f
XCW34 r3 vss cparasitic c=2f
XCW35 r4 vss cparasitic c=2f
XCW36 r5 vss cparasitic c=2f
XCW37 sp1 vss cparasitic c=0.5f
XCW38 sp2 vss cparasitic c=0.5f
XCW39 sp3 vss cparasitic c=0.5f
XCW40 sp4 vss cparasitic c=0.5f
XCW41 sp5 vss cparasitic c=0.5f
XCW42 sn1 vss cparasitic c=0.5f
XCW43 sn2 vss cparasitic c=0.5f
XCW44 sn3 vss cparasitic c=0.5f
XCW45 sn4 vss cparasitic c=0.5f
XCW46 sn5 vss cparasitic c=0.5f
XCW47 da vss cparasitic c=1f
XCW48 db vss cparasitic c=1f
XCW49 st vss cparasitic c=1f
XCW50 qa vss cparasitic c=1f
XCW51 sq vss cparasitic c=1f
XCW52 oi vss cparasitic c=1f
XCW53 ob vss cparasitic c=1f
XCW54 no vss cparasitic c=0.5f
XCW55 clk_vco vss cparasitic c=5f
.ends budiv_vco
