* COUNTER FLOP
* Negative-edge TSPC toggle flop. rst pulls q low and rstb charges y, so q stays low once ck is low and reset ends.
.subckt budiv_div_tff vdd vss ck rst rstb q
* stage one only has to settle within a clk half-period, so it is minimum size and light on q
XMN1A a q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1B x ck a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 x q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* y rising starts every carry, so its series pull-up is the widest stack
XMP2B b ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2A y x b vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2R y rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN2 y ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* q drives the next flop's clock, the compare and its own stage one, about 12 fF
XMP3A c y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3B q ck c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 q y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* wide enough to overpower the output stack until y has risen
XMNR q rst vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCW1 x vss cparasitic c=0.5f
XCW2 y vss cparasitic c=0.5f
XCW3 b vss cparasitic c=0.3f
XCW4 a vss cparasitic c=0.3f
XCW5 c vss cparasitic c=0.3f
.ends budiv_div_tff

* FIRST COUNTER FLOP
* The counter flop with an AND gate and output NMOS, so that reset clears q while ck is high and the output stage holds.
* rstb charges y directly, so a reset that starts late in the low phase of ck has cleared q before ck rises.
.subckt budiv_div_tff0 vdd vss ck rst rstb q
* stage one only has to settle within a clk half-period, so it is minimum size and light on q
XMN1A a q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1B x ck a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 x q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* y rising starts every carry, so its series pull-up is the widest stack
XMP2B b ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2A y x b vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2R y rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN2 y ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* q drives the next flop's clock, the compare and its own stage one, about 12 fF
XMP3A c y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3B q ck c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 q y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPA1 gb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA2 gb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNA1 gb rst g1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA2 g1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA3 g gb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNA3 g gb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR q g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCW1 x vss cparasitic c=0.5f
XCW2 y vss cparasitic c=0.5f
XCW3 b vss cparasitic c=0.3f
XCW4 a vss cparasitic c=0.3f
XCW5 c vss cparasitic c=0.3f
XCW6 gb vss cparasitic c=0.5f
XCW7 g vss cparasitic c=0.5f
XCW8 g1 vss cparasitic c=0.3f
.ends budiv_div_tff0

* OUTPUT AND WORD FLOP
* Positive-edge TSPC flop with its inverted output on qb. en low pulls qb high, so the flop is static while disabled.
.subckt budiv_div_dff vdd vss ck d en qb
XMP1A a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1B x ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2A y x b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2B b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3A qb ck c vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3B c y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR qb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW1 x vss cparasitic c=0.5f
XCW2 y vss cparasitic c=0.5f
XCW3 a vss cparasitic c=0.3f
XCW4 b vss cparasitic c=0.3f
XCW5 c vss cparasitic c=0.3f
.ends budiv_div_dff

* WORD BIT
* Picks word_hi or word_lo by sel and gives both polarities to the compare pass gates
.subckt budiv_div_wsel vdd vss sel selb hi lo w wb
XMP1 p1 sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 p1 hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 wb selb p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 wb lo p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 wb sel n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 n1 hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 wb selb n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 n2 lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 w wb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN5 w wb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCW1 wb vss cparasitic c=1f
XCW2 w vss cparasitic c=1f
XCW3 p1 vss cparasitic c=0.3f
XCW4 n1 vss cparasitic c=0.3f
XCW5 n2 vss cparasitic c=0.3f
.ends budiv_div_wsel

* COMPARE BIT
* x = b when w is high, else bb. The pass gates add no gate delay on the late input.
.subckt budiv_div_xnor vdd vss b bb w wb x
XMN1 x w b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1 x wb b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 x wb bb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 x w bb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCW1 x vss cparasitic c=0.5f
.ends budiv_div_xnor

.subckt budiv_div vdd vss clk en word_hi0 word_hi1 word_hi2 word_hi3 word_hi4 word_hi5 word_hi6 word_lo0 word_lo1 word_lo2 word_lo3 word_lo4 word_lo5 word_lo6 frame

* CLOCK COMPLEMENT
XMPCK clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNCK clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RIPPLE COUNTER
xff0 vdd vss clk rst rstb q0 budiv_div_tff0
xff1 vdd vss q0 rst rstb q1 budiv_div_tff
xff2 vdd vss q1 rst rstb q2 budiv_div_tff
xff3 vdd vss q2 rst rstb q3 budiv_div_tff
xff4 vdd vss q3 rst rstb q4 budiv_div_tff
xff5 vdd vss q4 rst rstb q5 budiv_div_tff

* COUNT COMPLEMENTS
XMPQ0 qb0 q0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNQ0 qb0 q0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMPQ1 qb1 q1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNQ1 qb1 q1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMPQ2 qb2 q2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNQ2 qb2 q2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMPQ3 qb3 q3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNQ3 qb3 q3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMPQ4 qb4 q4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNQ4 qb4 q4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMPQ5 qb5 q5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNQ5 qb5 q5 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* WORD SELECT
* sel is the clk level at the last match: word_hi after a match with clk high, word_lo after one with clk low.
* At a match the clk level equals bit 0 of the word in use, so the flop takes it from wb0, which is static, and a late match cannot race a clk edge.
* en low sets sel, so even N starts on word_hi and only ever matches on rising clk edges.
* Bit 0 switches two inverters before the others. Its new value differs from the clk level at odd N, so no mixture of old and new word bits can match again.
xsel vdd vss rstm wb0 en sel0 budiv_div_dff
XMPS0 selb0 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS0 selb0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPS2 sel selb0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNS2 sel selb0 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPS3 selb sel vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNS3 selb sel vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xw0 vdd vss sel0 selb0 word_hi0 word_lo0 w0 wb0 budiv_div_wsel
xw1 vdd vss sel selb word_hi1 word_lo1 w1 wb1 budiv_div_wsel
xw2 vdd vss sel selb word_hi2 word_lo2 w2 wb2 budiv_div_wsel
xw3 vdd vss sel selb word_hi3 word_lo3 w3 wb3 budiv_div_wsel
xw4 vdd vss sel selb word_hi4 word_lo4 w4 wb4 budiv_div_wsel
xw5 vdd vss sel selb word_hi5 word_lo5 w5 wb5 budiv_div_wsel
xw6 vdd vss sel selb word_hi6 word_lo6 w6 wb6 budiv_div_wsel

* COMPARE
* W = 2Q + clk against the word, clk on bit 0
* wider pass gates on the clk bit, the last input of every rising-edge match
XMNX0A x0 w0 clk vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPX0A x0 wb0 clk vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNX0B x0 wb0 clkb vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPX0B x0 w0 clkb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xx1 vdd vss q0 qb0 w1 wb1 x1 budiv_div_xnor
xx2 vdd vss q1 qb1 w2 wb2 x2 budiv_div_xnor
xx3 vdd vss q2 qb2 w3 wb3 x3 budiv_div_xnor
xx4 vdd vss q3 qb3 w4 wb4 x4 budiv_div_xnor
xx5 vdd vss q4 qb4 w5 wb5 x5 budiv_div_xnor
xx6 vdd vss q5 qb5 w6 wb6 x6 budiv_div_xnor

* MATCH TREE
* clk enters at the last NAND, nearest its output, so a rising-edge match passes one gate to matchb
XMPA1 na x1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPA2 na x2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPA3 na x3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNA1 na x1 na1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNA2 na1 x2 na2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNA3 na2 x3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPB1 nb x6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPB2 nb x5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPB3 nb x4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNB1 nb x6 nb1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNB2 nb1 x5 nb2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNB3 nb2 x4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPP1 pp na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP2 p nb pp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1 p na vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNP2 p nb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPM1 matchb x0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM2 matchb p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNM1 matchb x0 nm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNM2 nm p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET PULSE
* A one-shot on the rising edge of the match: d is matchb delayed and inverted, so rst lasts the five inverter delays.
* The match itself lasts until the compare sees the cleared counter, which is too long for a rising-edge match at 850 MHz.
* minimum inverters in the middle set the pulse, about 200 ps at typical
XMPD1 d1 matchb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMND1 d1 matchb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPD2 d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD3 d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD4 d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD5 d d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND5 d d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rst = match and not d, or en low: it clears the counter on a match and holds it while en is low
* rst drives six output NMOS, the first flop's AND gate and the rstb inverter
XMPR1 rst matchb pr1 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPR2 pr1 d vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPR3 rst en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNR1 rst matchb nr1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR2 rst d nr1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR3 nr1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR4 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR4 rstb rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* rstm is the same pulse for matches alone, and clocks the output and word flops
XMPM3 rstm matchb pm3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPM4 pm3 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNM3 rstm matchb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNM4 rstm d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT
xfrm vdd vss rstm fq en fq budiv_div_dff
* drives the detector's fb input and the 20 fF pin
XMPO frame fq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNO frame fq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* WIRE LOADS
XCW1 clk vss cparasitic c=3f
XCW2 clkb vss cparasitic c=1f
XCW3 q0 vss cparasitic c=1.5f
XCW4 q1 vss cparasitic c=1.5f
XCW5 q2 vss cparasitic c=1.5f
XCW6 q3 vss cparasitic c=1.5f
XCW7 q4 vss cparasitic c=1.5f
XCW8 q5 vss cparasitic c=1.5f
XCW9 qb0 vss cparasitic c=1f
XCW10 qb1 vss cparasitic c=1f
XCW11 qb2 vss cparasitic c=1f
XCW12 qb3 vss cparasitic c=1f
XCW13 qb4 vss cparasitic c=1f
XCW14 qb5 vss cparasitic c=1f
XCW15 na vss cparasitic c=1f
XCW16 nb vss cparasitic c=1f
XCW17 p vss cparasitic c=1f
XCW18 matchb vss cparasitic c=1f
XCW40 x0 vss cparasitic c=0.5f
XCW19 d1 vss cparasitic c=0.5f
XCW20 d2 vss cparasitic c=0.5f
XCW45 d3 vss cparasitic c=0.5f
XCW46 d4 vss cparasitic c=0.5f
XCW21 d vss cparasitic c=1f
XCW41 pr1 vss cparasitic c=0.3f
XCW42 pm3 vss cparasitic c=0.3f
XCW43 sel0 vss cparasitic c=1f
XCW44 selb0 vss cparasitic c=1f
XCW23 rst vss cparasitic c=4f
XCW24 rstb vss cparasitic c=4f
XCW25 rstm vss cparasitic c=2f
XCW27 sel vss cparasitic c=3f
XCW28 selb vss cparasitic c=3f
XCW29 fq vss cparasitic c=1f
XCW30 frame vss cparasitic c=3f
XCW31 na1 vss cparasitic c=0.3f
XCW32 na2 vss cparasitic c=0.3f
XCW33 nb1 vss cparasitic c=0.3f
XCW34 nb2 vss cparasitic c=0.3f
XCW35 pp vss cparasitic c=0.3f
XCW36 nm vss cparasitic c=0.3f
XCW38 nr1 vss cparasitic c=0.3f
.ends budiv_div
