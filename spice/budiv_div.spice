* FIRST COUNTER FLOP
* Negative-edge TSPC toggle flop on clk. Both pull-up stacks of the falling phase hang from vg = not gq,
* so a high gq freezes the flop without a gate in the clock path. y rises only when q falls, and is the carry into bit 1.
* The AND gate and output NMOS clear q while ck is high. ck is clk or gq, so reset always finds y low and sends no carry.
.subckt budiv_div_tff0 vdd vss clk gq ck rst enb q y
* stage one settles within a clock half-period
XMN1A a q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1B x clk a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 x q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* vg carries the carry's and q's pull-up current, the two edges every count waits for
XMPV vg gq vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNV vg gq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2B b clk vg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2A y x b vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 y clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* holds y low while disabled, when clk is low and vg is off
XMNE y enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3A c y vg vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP3B q clk c vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN3 q y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPA1 gb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA2 gb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNA1 gb rst g1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA2 g1 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPA3 g gb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA3 g gb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNR q g vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XCW1 x vss cparasitic c=0.5f
XCW2 y vss cparasitic c=1f
XCW3 b vss cparasitic c=0.5f
XCW4 a vss cparasitic c=0.3f
XCW5 vg vss cparasitic c=1f
XCW6 gb vss cparasitic c=0.5f
XCW7 g vss cparasitic c=0.5f
XCW8 g1 vss cparasitic c=0.3f
XCW9 c vss cparasitic c=0.3f
.ends budiv_div_tff0

* NEGATIVE-EDGE COUNTER FLOP
* Clocked by the falling carry of the bit below. y rises when q falls and carries into the next bit.
* Reset pulls q low while ck idles high, so y stays low and sends no carry.
.subckt budiv_div_tffn vdd vss ck rst q y
XMN1A a q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1B x ck a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 x q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the carry's rising edge passes two PMOS in series
XMP2B b ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2A y x b vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 y ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3A c y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3B q ck c vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 q y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNR q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW1 x vss cparasitic c=0.5f
XCW2 y vss cparasitic c=1f
XCW3 b vss cparasitic c=0.3f
XCW4 a vss cparasitic c=0.3f
XCW5 c vss cparasitic c=0.3f
.ends budiv_div_tffn

* POSITIVE-EDGE COUNTER FLOP
* Clocked by the rising carry of the bit below. The count bit is the complement of o, so o rising is the bit falling.
* y falls exactly when o rises and carries into the next bit. Reset sets o high while ck idles low.
.subckt budiv_div_tffp vdd vss ck rstb o y
XMP1A a o vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1B x ck a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 x o vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* precharge only has to finish within a clock half-period
XMP2 y ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* the carry's falling edge passes two NMOS in series
XMN2A y x b vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN2B b ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP3 o y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN3A o ck c vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3B c y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPR o rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCW1 x vss cparasitic c=0.5f
XCW2 y vss cparasitic c=1f
XCW3 b vss cparasitic c=0.3f
XCW4 a vss cparasitic c=0.3f
XCW5 c vss cparasitic c=0.3f
.ends budiv_div_tffp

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
* Picks word_hi or word_lo by sel and gives both polarities
.subckt budiv_div_wsel vdd vss sel selb hi lo w wb
XMP1 p1 sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 p1 hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 wb selb p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 wb lo p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 wb sel n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 n1 hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 wb selb n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 n2 lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 w wb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN5 w wb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCW1 wb vss cparasitic c=1f
XCW2 w vss cparasitic c=1f
XCW3 p1 vss cparasitic c=0.3f
XCW4 n1 vss cparasitic c=0.3f
XCW5 n2 vss cparasitic c=0.3f
.ends budiv_div_wsel

* COMPARE BIT
* x = b when w is high, else bb. w is static, so the count passes one transmission gate.
.subckt budiv_div_xnor vdd vss b bb w x
XMPW wb w vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNW wb w vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN1 x w b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP1 x wb b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMN2 x wb bb vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMP2 x w bb vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCW1 x vss cparasitic c=0.5f
XCW2 wb vss cparasitic c=0.5f
.ends budiv_div_xnor

* INVERTER
.subckt budiv_div_inv vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCW1 y vss cparasitic c=0.5f
.ends budiv_div_inv

.subckt budiv_div vdd vss clk en word_hi0 word_hi1 word_hi2 word_hi3 word_hi4 word_hi5 word_hi6 word_lo0 word_lo1 word_lo2 word_lo3 word_lo4 word_lo5 word_lo6 frame

* CLOCK COMPLEMENT
XMPCK clkb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNCK clkb clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* COUNTER GATE
* gq = ql or not en freezes the first flop through the falling edge of a falling-edge match, and while disabled,
* so the counter is only ever reset with every flop idle. ql changes only while clk is high.
XMPE enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNE enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPG1 gq qlb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPG2 gq en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNG1 gq qlb ng1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG2 ng1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ck0 = clk or gq, only for the first flop's reset gate
XMPG3 ck0 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPG4 ck0 gqb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNG3 ck0 clkb ng2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNG4 ng2 gqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPG5 gqb gq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNG5 gqb gq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* RIPPLE COUNTER
* Each carry is a flop's internal y node, one gate per bit. The edge polarity alternates with the carry's.
* Count bits are q0, not o1, q2, not o3, q4, not o5.
xff0 vdd vss clk gq ck0 rst enb q0 y0 budiv_div_tff0
xff1 vdd vss y0 rstb o1 y1 budiv_div_tffp
xff2 vdd vss y1 rst q2 y2 budiv_div_tffn
xff3 vdd vss y2 rstb o3 y3 budiv_div_tffp
xff4 vdd vss y3 rst q4 y4 budiv_div_tffn
xff5 vdd vss y4 rstb o5 y5 budiv_div_tffp

* COUNT COMPLEMENTS
xi0 vdd vss q0 qb0 budiv_div_inv
xi1 vdd vss o1 p1 budiv_div_inv
xi2 vdd vss q2 qb2 budiv_div_inv
xi3 vdd vss o3 p3 budiv_div_inv
xi4 vdd vss q4 qb4 budiv_div_inv
xi5 vdd vss o5 p5 budiv_div_inv

* WORD SELECT
* sel0 is the clk level at the last match: word_hi after a match with clk high, word_lo after one with clk low.
* At a match the clk level equals bit 0 of the word in use, so the flop takes it from wb0, which is static.
* en low sets sel0, so even N starts on word_hi and only ever matches on rising clk edges.
xsel vdd vss rstm wb0 en sel0 budiv_div_dff
XMPS0 selb0 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNS0 selb0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw0 vdd vss sel0 selb0 word_hi0 word_lo0 w0 wb0 budiv_div_wsel

* COMPARE
* A match W = word is found one input half-period early, as W = word - 1, and taken on the clk edge that makes W = word.
* W = word - 1 has the clk bit opposite to w0 and count bits Q = (word - 1)/2 rounded down.
* That is word_lo[6:1] for both words, since word_hi = word_lo + 1 and word_lo is odd whenever word_lo is in use.
* So the count compare is static and word_hi[6:1] is left unconnected.
xx1 vdd vss q0 qb0 word_lo1 x1 budiv_div_xnor
xx2 vdd vss p1 o1 word_lo2 x2 budiv_div_xnor
xx3 vdd vss q2 qb2 word_lo3 x3 budiv_div_xnor
xx4 vdd vss p3 o3 word_lo4 x4 budiv_div_xnor
xx5 vdd vss q4 qb4 word_lo5 x5 budiv_div_xnor
xx6 vdd vss p5 o5 word_lo6 x6 budiv_div_xnor

* MATCH TREE
XMPA1 na x1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA2 na x2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPA3 na x3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNA1 na x1 na1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNA2 na1 x2 na2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNA3 na2 x3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPB1 nb x4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB2 nb x5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB3 nb x6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB1 nb x4 nb1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNB2 nb1 x5 nb2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNB3 nb2 x6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* qm = count bits equal word_lo[6:1]
XMPP1 pp na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP2 qm nb pp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP1 qm na vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNP2 qm nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* FALLING-EDGE ARMING
* A latch open while clk is high holds qm and not w0, a falling-edge match, through the falling edge.
* Being open for the whole high phase, it lets the count and compare settle as late as just before that edge.
* en low sets qlb, so ql is low and static while disabled.
XMPQL1 qlb clkb pa1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPQL2 pa1 qm vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPQL3 pa1 wb0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNQL1 qlb clk na3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNQL2 na3 wb0 na4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNQL3 na4 qm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPQL4 qlb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPQL5 ql qlb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNQL5 ql qlb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MATCH
* matchb = not (clk and w0 and qm, or clkb and wb0 and ql). Both edges enter nearest the output
* through equal stacks, so rising- and falling-edge matches have the same latency.
* The gate is level-sensitive, so qm may settle after clk rises. The rising-edge match then starts late and only
* moves one frame edge, while the first flop's reset gate lets the next falling edge count through a late reset.
XMNM1 matchb clk nm1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNM2 nm1 w0 nm2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNM3 nm2 qm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNM4 matchb clkb nm4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNM5 nm4 wb0 nm5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNM6 nm5 ql vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPM1 pm1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM2 pm1 w0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM3 pm1 qm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM4 matchb clkb pm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM5 matchb wb0 pm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPM6 matchb ql pm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET PULSE
* A NAND latch set by the match and cleared by its own output five inverters later, so the pulse
* lasts the chain's delay even when the match ends first (it ends as soon as the compare sees a cleared bit).
XMPL1 rq matchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPL2 rq rqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNL1 rq matchb nl1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNL2 nl1 rqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPL3 rqb rn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMPL4 rqb rq vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNL3 rqb rn nl2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNL4 nl2 rq vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* minimum inverters in the middle set the pulse
XMPD1 d1 rq vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMND1 d1 rq vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMPD2 d2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD3 d3 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD4 d4 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPD5 rn d4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMND5 rn d4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* rstm is the latch output, and clocks the output and word flops
XMPM7 rstmb rq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNM7 rstmb rq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPM8 rstm rstmb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNM8 rstm rstmb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* rst = rstm or en low: it clears the counter on a match and holds it while en is low
XMPR1 rst rstmb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPR2 rst en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNR1 rst rstmb nr1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR2 nr1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR4 rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNR4 rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* OUTPUT
xfrm vdd vss rstm fq en fq budiv_div_dff
* drives the detector's fb input and the 20 fF pin
XMPO frame fq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNO frame fq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* WIRE LOADS
XCW1 clk vss cparasitic c=3f
XCW2 clkb vss cparasitic c=1.5f
XCW3 ck0 vss cparasitic c=1f
XCW4 ng1 vss cparasitic c=0.3f
XCW67 ng2 vss cparasitic c=0.3f
XCW64 enb vss cparasitic c=0.5f
XCW6 q0 vss cparasitic c=1f
XCW7 o1 vss cparasitic c=1f
XCW8 q2 vss cparasitic c=1f
XCW9 o3 vss cparasitic c=1f
XCW10 q4 vss cparasitic c=1f
XCW11 o5 vss cparasitic c=1f
XCW12 y0 vss cparasitic c=1f
XCW13 y1 vss cparasitic c=1f
XCW14 y2 vss cparasitic c=1f
XCW15 y3 vss cparasitic c=1f
XCW16 y4 vss cparasitic c=1f
XCW17 y5 vss cparasitic c=0.5f
XCW18 qb0 vss cparasitic c=0.5f
XCW19 p1 vss cparasitic c=0.5f
XCW20 qb2 vss cparasitic c=0.5f
XCW21 p3 vss cparasitic c=0.5f
XCW22 qb4 vss cparasitic c=0.5f
XCW23 p5 vss cparasitic c=0.5f
XCW24 na vss cparasitic c=1f
XCW25 nb vss cparasitic c=1f
XCW26 na1 vss cparasitic c=0.3f
XCW27 na2 vss cparasitic c=0.3f
XCW28 nb1 vss cparasitic c=0.3f
XCW29 nb2 vss cparasitic c=0.3f
XCW30 pp vss cparasitic c=0.3f
XCW31 qm vss cparasitic c=1f
XCW32 na4 vss cparasitic c=0.3f
XCW33 gq vss cparasitic c=1f
XCW34 gqb vss cparasitic c=0.5f
XCW35 qlb vss cparasitic c=1f
XCW36 ql vss cparasitic c=1f
XCW65 pa1 vss cparasitic c=0.3f
XCW66 na3 vss cparasitic c=0.3f
XCW37 sel0 vss cparasitic c=1f
XCW38 selb0 vss cparasitic c=1f
XCW39 nm1 vss cparasitic c=0.3f
XCW40 nm2 vss cparasitic c=0.3f
XCW41 nm4 vss cparasitic c=0.3f
XCW42 nm5 vss cparasitic c=0.3f
XCW43 pm1 vss cparasitic c=0.5f
XCW44 matchb vss cparasitic c=1f
XCW58 rq vss cparasitic c=1f
XCW59 rqb vss cparasitic c=0.5f
XCW60 nl1 vss cparasitic c=0.3f
XCW61 nl2 vss cparasitic c=0.3f
XCW62 rstmb vss cparasitic c=1f
XCW45 d1 vss cparasitic c=0.5f
XCW46 d2 vss cparasitic c=0.5f
XCW47 d3 vss cparasitic c=0.5f
XCW48 d4 vss cparasitic c=0.5f
XCW49 rn vss cparasitic c=0.5f
XCW51 nr1 vss cparasitic c=0.3f
XCW52 rst vss cparasitic c=3f
XCW53 rstb vss cparasitic c=2f
XCW55 rstm vss cparasitic c=2f
XCW56 fq vss cparasitic c=1f
XCW57 frame vss cparasitic c=3f
.ends budiv_div
