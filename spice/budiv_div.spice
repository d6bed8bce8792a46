* FIRST COUNTER FLOP
* Negative-edge TSPC toggle flop on clk. Both pull-up stacks of the falling phase hang from vg = not gq,
* so a high gq freezes the flop without a gate in the clock path. y rises only when q falls, and is the carry into bit 1.
* The reset gate and output NMOS clear q while ck is high. ck is clk or gq, so reset always finds y low and sends no carry.
* The gate takes rq, the reset latch itself, or en low, two gates ahead of the divider's rst.
.subckt budiv_div_tff0 vdd vss clk gq ck rq enb q y
* stage one settles within a clock half-period
XMN1A a q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1B x clk a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1 x q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* vg carries the carry's and q's pull-up current, the two edges every count waits for
XMPVA vg gq vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPVB vg gq vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNV vg gq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2BA b clk vg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2BB b clk vg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2AA y x b vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2AB y x b vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 y clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* holds y low while disabled, when clk is low and vg is off
XMNE y enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* q rises through three PMOS in series, which must finish within the low phase after a reset
XMP3AA c y vg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3AB c y vg vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3BA q clk c vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3BB q clk c vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN3 q y vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* gb = not ((rq or enb) and ck)
XMPA1 gb rq pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA4 pa enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA2 gb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA1 gb ck g1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA2 g1 rq vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA4 g1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA3 g gb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNA3 g gb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNRA q g vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNRB q g vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends budiv_div_tff0


* POSITIVE-EDGE COUNTER FLOP
* Clocked by the rising carry of the bit below. The count bit is the complement of o, so o rising is the bit falling.
* y falls exactly when o rises and carries into the next bit. Reset sets o high while ck idles low.
* rqb, low through the reset latch's pulse, clears it no later than the first flop, so the low pair never passes
* through the state of the next match while it clears.
.subckt budiv_div_tffp vdd vss ck rstb rqb o y
XMP1A a o vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1B x ck a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 x o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* precharge only has to finish within a clock half-period
XMP2 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* the carry's falling edge passes two NMOS in series
XMN2A y x b vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2B b ck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* o must rise before the carry pulse on ck ends with the next rising clk edge
XMP3 o y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3A o ck c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3B c y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR o rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPR2 o rqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends budiv_div_tffp

* OUTPUT AND WORD FLOP
* Positive-edge TSPC flop with its inverted output on qb. en low pulls qb high, so the flop is static while disabled.
.subckt budiv_div_dff vdd vss ck d en qb
XMP1A a d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1B x ck a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 x d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2A y x b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2B b ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3A qb ck c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3B c y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR qb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends budiv_div_dff

* WORD BIT
* Picks the match_hi or match_lo bit by sel and gives both polarities
.subckt budiv_div_wsel vdd vss sel selb hi lo w wb
XMP1 p1 sel vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2 p1 hi vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3 wb selb p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP4 wb lo p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN1 wb sel n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 n1 hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3 wb selb n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 n2 lo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 w wb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5 w wb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends budiv_div_wsel

* COMPARE BIT
* x = b when w is high, else bb. w is static, so the count passes one transmission gate.
.subckt budiv_div_xnor vdd vss b bb w x
XMPW wb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNW wb w vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 x w b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP1 x wb b vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN2 x wb bb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP2 x w bb vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends budiv_div_xnor

* FAST COMPARE BIT
* the compare bit with wider gates, for the low pair in the per-period decode
.subckt budiv_div_xnorf vdd vss b bb w x
XMPW wb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNW wb w vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 x w b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP1 x wb b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN2 x wb bb vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP2 x w bb vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends budiv_div_xnorf

* INVERTER
.subckt budiv_div_inv vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends budiv_div_inv

* UPPER COUNTER FLOP
* Positive-edge TSPC toggle flop clocked by o of the bit below, a full level, so the ripple of the upper bits
* may take as long as it needs. The count bit is the complement of o.
* Reset raises ck as it clears the bit below, so y is held low, which keeps o high whatever x held.
.subckt budiv_div_tffu vdd vss ck rst rstb o
XMP1A a o vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1B x ck a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN1 x o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN2A y x b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2B b ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 o y vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN3A o ck c vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN3B c y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* beats the precharge PMOS while ck is still low
XMNR y rst vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPR o rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends budiv_div_tffu

* UPPER MATCH FLOP
* Positive-edge TSPC flop with qb = not d, clocked with bit 2. d may only rise well after ck, once bit 2 and the
* compare have moved, which is the hold race of this flop. Reset clears it to qb high in the same way as tffu.
.subckt budiv_div_hff vdd vss ck d rst rstb qb
XMP1A a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1B x ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 x d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMN2A y x b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2B b ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3A qb ck c vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN3B c y vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNR y rst vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPR qb rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends budiv_div_hff

.subckt budiv_div vdd vss clk en match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7
+ match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7 frame

* CLOCK BUFFERS
XMPCKA clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPCKB clkb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNCK clkb clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* clki drives every clocked gate but the ones that take clkb, with sharp edges from a light input pin
XMPCIA clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCIB clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCIC clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNCIA clki clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNCIB clki clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* COUNTER GATE
* gq = ql or not en freezes the first flop through the falling edge of a falling-edge match, and while disabled,
* so the counter is only ever reset with every flop idle. ql changes only while clk is high.
XMPE enb en vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNE enb en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPG1 gq qlb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPG2 gq en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG1 gq qlb ng1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG2 ng1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ck0 = clk or gq, only for the first flop's reset gate
XMPG3 ck0 clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPG4 ck0 gqb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG3 ck0 clkb ng2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG4 ng2 gqb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPG5 gqb gq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNG5 gqb gq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RIPPLE COUNTER
* Bits 0 and 1 count on the input's falling edges, bit 1 on the first flop's internal carry y0.
* Bits 2 to 5 count on the rising edge of o of the bit below, which is the bit falling.
* Count bits are q0, not o1, not o2, not o3, not o4, not o5.
xff0 vdd vss clki gq ck0 rq enb q0 y0 budiv_div_tff0
xff1 vdd vss y0 rstb rqb o1 y1 budiv_div_tffp
* o1 drives only the low compare and one inverter, so bit 1 settles early. The clocks of the upper bits and
* the upper match follow behind it.
xi1 vdd vss o1 p1 budiv_div_inv
xi1c vdd vss p1 o1c budiv_div_inv
xi1d vdd vss o1c p1c budiv_div_inv
xff2 vdd vss o1c rst rstb o2 budiv_div_tffu
xff3 vdd vss o2 rst rstb o3 budiv_div_tffu
xff4 vdd vss o3 rst rstb o4 budiv_div_tffu
xff5 vdd vss o4 rst rstb o5 budiv_div_tffu

* WORD SELECT
* sel0 is the clk level at the last match: match_hi after a match with clk high, match_lo after one with clk low.
* At a match the clk level equals bit 0 of the word in use, so the flop takes it from wb0, which is static.
* en low sets sel0, so even N starts on match_hi and only ever matches on rising clk edges.
xsel vdd vss rstm wb0 en sel0 budiv_div_dff
* two strong inverters drive the eight word bits, so that the next word settles within a period
XMPS0 selb0 sel0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNS0 selb0 sel0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMPS1 sel1 selb0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNS1 sel1 selb0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xw0 vdd vss sel1 selb0 match_hi0 match_lo0 w0 wb0 budiv_div_wsel
* the other word bits get their own drivers from selb0, which carry sel2 and selb2 to the upper compare
XMPS2 sel2 selb0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNS2 sel2 selb0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMPS3 selb2 sel2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNS3 selb2 sel2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xw1 vdd vss sel2 selb2 match_hi1 match_lo1 l0 lb0 budiv_div_wsel
xw2 vdd vss sel2 selb2 match_hi2 match_lo2 l1 lb1 budiv_div_wsel
xw3 vdd vss sel2 selb2 match_hi3 match_lo3 force forceb budiv_div_wsel
xw4 vdd vss sel2 selb2 match_hi4 match_lo4 u0 ub0 budiv_div_wsel
xw5 vdd vss sel2 selb2 match_hi5 match_lo5 u1 ub1 budiv_div_wsel
xw6 vdd vss sel2 selb2 match_hi6 match_lo6 u2 ub2 budiv_div_wsel
xw7 vdd vss sel2 selb2 match_hi7 match_lo7 u3 ub3 budiv_div_wsel

* UPPER COMPARE
* d = the upper count bits equal the state's upper part less one, settled within the block of four periods
xi2 vdd vss o2 p2 budiv_div_inv
xi3 vdd vss o3 p3 budiv_div_inv
xi4 vdd vss o4 p4 budiv_div_inv
xi5 vdd vss o5 p5 budiv_div_inv
xx2 vdd vss p2 o2 u0 x2 budiv_div_xnor
xx3 vdd vss p3 o3 u1 x3 budiv_div_xnor
xx4 vdd vss p4 o4 u2 x4 budiv_div_xnor
xx5 vdd vss p5 o5 u3 x5 budiv_div_xnor
XMPH1 hd x2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPH2 hd x3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPH3 hd x4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPH4 hd x5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNH1 hd x2 nh1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNH2 nh1 x3 nh2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNH3 nh2 x4 nh3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNH4 nh3 x5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xih vdd vss hd hdd budiv_div_inv

* UPPER MATCH
* Both flops take the compare of the block before the state's block. hmba, taken on the edge that clocks bit 2,
* is low through the state's block, and serves low pairs 2 and 3. hmbb, taken when bit 1 rises, is low from the
* middle of the block before to the middle of the state's block, and serves low pairs 0 and 1. Either way the
* upper match has settled two periods before the state, so only the low pair is left in the per-period decode.
* force stands for the upper match when the state's upper part is zero.
xhma vdd vss o1c hdd rst rstb hmba budiv_div_hff
xhmb vdd vss p1c hdd rst rstb hmbb budiv_div_hff
xhms vdd vss l1 lb1 hmba hmbb hmb hm budiv_div_wsel

* LOW COMPARE
* dec = the count equals the state, hm and both low bits, one period before the firing edge
xi0a vdd vss q0 qb0 budiv_div_inv
xi0b vdd vss q0 qb0 budiv_div_inv
xx0 vdd vss q0 qb0 l0 x0 budiv_div_xnorf
xx1 vdd vss p1 o1 l1 x1 budiv_div_xnorf
XMPK1 decb x0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPK2 decb x1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPK3 decb hm pd1 vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPK4 pd1 force vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMNK1 decb x0 nd1 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNK2 nd1 x1 nd2 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNK3 nd2 hm vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNK4 nd2 force vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMPK5 dec decb vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNK5 dec decb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* HOLD AFTER A RISING-EDGE MATCH
* hcb is low from a rising-edge match until the first falling clk edge after its reset pulse. It keeps the
* rising-edge arm clear while the count clears and passes through states of the word in use.
* It is set by a copy of the match's rising-edge stack, so a falling-edge match whose reset pulse outlasts the
* low clk phase at ss_cold does not set it, and N=3 can arm in the high phase that follows.
XMNC1 hcb clki nc1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNC2 nc1 w0 nc2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNC3 nc2 qr2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC1 hcb clki pc1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC2 pc1 rq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC3 hcb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* FALLING-EDGE ARM
* A latch open while clk is high holds dec and not w0 through the falling edge that fires the match.
* en low sets qlb, so ql is low and static while disabled.
* hab is low from any match until the first falling clk edge after its reset pulse, and clears this arm in the
* high clk phase after a falling-edge match, before the next word's decode has settled, so the first flop
* counts the next falling edge.
XMNC4 hab rq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC4 hab clki pc2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC5 pc2 rq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPC6 hab en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPQL1 qlb clkb pa1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQL2 pa1 dec vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQL3 pa1 wb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPQL6 pa1 hab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNQL1 qlb clki na3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNQL2 na3 wb0 na4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNQL3 na4 dec na5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNQL4 na5 hab vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPQL4 qlb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPQL5 ql qlb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNQL5 ql qlb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* RISING-EDGE ARM
* The first latch, open while clk is high, holds dec and w0 through the falling edge, and the second, open while
* clk is low, carries it to the rising edge that fires the match. Both are held clear from a match until the
* next falling edge, while the count clears. The one state that can follow a match in that window is the cleared
* count itself (N=2), which no decode reaches in time at ss_cold, so zhc = the match and a zero state arms it.
* zb is low at N=2 only, whose word is match_hi and follows a rising-edge match. It is static.
XMPZ1 nz3 match_hi1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPZ2 zl match_hi2 nz3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNZ1 zl match_hi1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNZ2 zl match_hi2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPZ3 zb match_hi3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPZ6 zb zl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNZ3 zb match_hi3 nz1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNZ6 nz1 zl vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* zhc = not hcb and not zb, and zhcb its complement
XMPZ4 pz1 hcb vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMPZ5 zhc zb pz1 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNZ4 zhc hcb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNZ5 zhc zb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPZ7 zhcb zhc vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNZ7 zhcb zhc vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* zs is high at N=3 after a falling-edge match. Then the state to decode is the cleared count, one period after a
* match that also changed the word, which the word select and decode do not reach in time at ss_cold.
XMPZ8 nz4 match_lo1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPZ9 zll match_lo2 nz4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNZ8 zll match_lo1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNZ9 zll match_lo2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPZ10 zlb match_lo3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPZ11 zlb zll vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNZ10 zlb match_lo3 nz5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNZ11 nz5 zll vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPZ12 nz6 zlb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMPZ13 zs sel0 nz6 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNZ12 zs zlb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNZ13 zs sel0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPR1 qr1b clkb pr1 vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPR14 pr1 zhc pr3 vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPR15 pr3 hcb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPR17 pr3 zs pr4 vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPR2 pr4 dec vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMPR3 pr4 w0 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMNR1 qr1b clki nr1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR2 nr1 w0 nr2 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNR3 nr2 dec nr5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNR15 nr1 zs nr5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNR4 nr5 hcb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNR11 nr1 zhc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR4 qr1b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* the second latch also takes zhc itself, which lasts past the falling edge while the reset pulse does
XMPR5 qr2 clki pr2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR6 pr2 qr1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR16 pr2 zhcb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNR5 qr2 clkb nr3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNR6 nr3 qr1b nr7 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNR14 nr7 zhcb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* cleared by the match's own latch while clk is high, and while disabled
XMNR7 qr2 clki nr6 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNR12 nr6 rq vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNR13 qr2 enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* MATCH
* matchb = not (clk and w0 and qr2, or clkb and wb0 and ql). Both edges enter nearest the output
* through equal stacks, so rising- and falling-edge matches have the same latency.
XMNM1 matchb clki nm1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNM2 nm1 w0 nm2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNM3 nm2 qr2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNM4 matchb clkb nm4 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNM5 nm4 wb0 nm5 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNM6 nm5 ql vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPM1 pm1 clki vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM2 pm1 w0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM3 pm1 qr2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM4 matchb clkb pm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM5 matchb wb0 pm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM6 matchb ql pm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET PULSE
* A NAND latch set by the match and cleared by its own output three inverters later, so the pulse
* lasts the chain's delay even when the match ends first. The match ends when the pulse clears the rising-edge
* arm or the word changes. rq and rqb, the latch itself, clear the first two flops two gates ahead of rst.
XMPL1A rq matchb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPL1B rq matchb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPL2 rq rqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNL1 rq matchb nl1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNL2 nl1 rqb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPL3 rqb rn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPL4 rqb rq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNL3 rqb rn nl2 vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMNL4 nl2 rq vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
* three small inverters set the pulse
XMPD1 d1 rq vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMND1 d1 rq vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPD2 d2 d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMND2 d2 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD5 rn d2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMND5 rn d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* rstm is the latch output, and clocks the output and word flops
XMPM7 rstmb rq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNM7 rstmb rq vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPM8 rstm rstmb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNM8 rstm rstmb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* rst = rstm or en low: it clears the counter on a match and holds it while en is low
XMPR7 rst rstmb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR8 rst en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNR8 rst rstmb nr4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNR9 nr4 en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPR9 rstb rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNR10 rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT
xfrm vdd vss rstm fq en fq budiv_div_dff
* drives the detector's fb input and the 20 fF pin
XMPOA frame fq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPOB frame fq vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNO frame fq vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends budiv_div

