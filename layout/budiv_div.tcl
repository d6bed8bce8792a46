source [file join [file dirname [file normalize [info script]]] budiv_cells.tcl]

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "budiv_div.gds"}]
load budiv_div -silent
namespace eval budiv {

# UNUSED WORD PINS
# The compare takes the count bits of word_lo alone, so word_hi1 to word_hi6 reach no device.
foreach bit {1 2 3 4 5 6} {
    pin_stub word_hi$bit
}
align

# COUNTER
# Flops in count order from the right, each beside its complement and compare bit. The upper three bits face the
# match tree the other way round, so that every compare bit lies next to its flop and near the tree.
tffp xff5 y4 rstb o5 y5
inv xi5 o5 p5
xnor xx6 p5 o5 word_lo6 x6
tffn xff4 y3 rst q4 y4
inv xi4 q4 qb4
xnor xx5 q4 qb4 word_lo5 x5
tffp xff3 y2 rstb o3 y3
inv xi3 o3 p3
xnor xx4 p3 o3 word_lo4 x4

# MATCH TREE
# In the middle of the counter, so that the compare bits reach both ends
pmos mpa1 na x1 vdd 0.5
pmos mpa2 na x2 vdd 0.5
pmos mpa3 na x3 vdd 0.5
nmos mna1 na x1 na1 1.5
nmos mna2 na1 x2 na2 1.5
nmos mna3 na2 x3 vss 1.5
align
pmos mpb1 nb x4 vdd 0.5
pmos mpb2 nb x5 vdd 0.5
pmos mpb3 nb x6 vdd 0.5
nmos mnb1 nb x4 nb1 1.5
nmos mnb2 nb1 x5 nb2 1.5
nmos mnb3 nb2 x6 vss 1.5
align
pmos mpp1 pp na vdd 2
pmos mpp2 qm nb pp 2
nmos mnp1 qm na vss 0.3
nmos mnp2 qm nb vss 0.3
align

xnor xx3 q2 qb2 word_lo3 x3
inv xi2 q2 qb2
tffn xff2 y1 rst q2 y2
xnor xx2 p1 o1 word_lo2 x2
inv xi1 o1 p1
tffp xff1 y0 rstb o1 y1

xnor xx1 q0 qb0 word_lo1 x1
inv xi0 q0 qb0
tff0 xff0 clk gq ck0 rst enb q0 y0

# COUNTER GATE
# Between the first flop and the arming latch, whose qlb it takes, so that the latch drives a short line
pmos mpe enb en vdd 0.3
nmos mne enb en vss 0.15
pmos mpg1 gq qlb vdd 1
pmos mpg2 gq en vdd 0.5
nmos mng1 gq qlb ng1 1
nmos mng2 ng1 en vss 1
align
pmos mpg3 ck0 clkb vdd 0.5
pmos mpg4 ck0 gqb vdd 0.5
nmos mng3 ck0 clkb ng2 0.5
nmos mng4 ng2 gqb vss 0.5
pmos mpg5 gqb gq vdd 0.3
nmos mng5 gqb gq vss 0.15
align

# FALLING-EDGE ARMING
pmos mpql1 qlb clkb pa1 0.8
pmos mpql2 pa1 qm vdd 0.8
pmos mpql3 pa1 wb0 vdd 0.8
pmos mpql4 qlb en vdd 0.3
nmos mnql1 qlb clk na3 0.6
nmos mnql2 na3 wb0 na4 0.6
nmos mnql3 na4 qm vss 0.6
align
pmos mpql5 ql qlb vdd 0.6
nmos mnql5 ql qlb vss 0.3
align

# CLOCK COMPLEMENT
# The clk pin sits here, between the first flop and the match gate.
pmos mpck clkb clk vdd 1.5
nmos mnck clkb clk vss 0.75
pin_at clk [dict get [lindex $devices end] x]
align

# MATCH
# The rising-edge stack and the falling-edge stack are mirror images about matchb, with clk and clkb innermost.
nmos mnm3 nm2 qm vss 1.5
nmos mnm2 nm1 w0 nm2 1.5
nmos mnm1 matchb clk nm1 1.5
nmos mnm4 matchb clkb nm4 1.5
nmos mnm5 nm4 wb0 nm5 1.5
nmos mnm6 nm5 ql vss 1.5
pmos mpm3 pm1 qm vdd 1
pmos mpm2 pm1 w0 vdd 1
pmos mpm1 pm1 clk vdd 1
pmos mpm4 matchb clkb pm1 1
pmos mpm5 matchb wb0 pm1 1
pmos mpm6 matchb ql pm1 1
align

# WORD SELECT
# Beside the match gate and the arming latch, which take w0 and wb0 within a half-period of a match
dff xsel rstm wb0 en sel0
pmos mps0 selb0 sel0 vdd 0.6
nmos mns0 selb0 sel0 vss 0.3
align
wsel xw0 sel0 selb0 word_hi0 word_lo0 w0 wb0

# RESET PULSE
pmos mpl1 rq matchb vdd 1
pmos mpl2 rq rqb vdd 1
pmos mpl3 rqb rn vdd 0.4
pmos mpl4 rqb rq vdd 0.4
nmos mnl1 rq matchb nl1 1
nmos mnl2 nl1 rqb vss 1
nmos mnl3 rqb rn nl2 0.4
nmos mnl4 nl2 rq vss 0.4
align
pmos mpd1 d1 rq vdd 0.4
nmos mnd1 d1 rq vss 0.2
pmos mpd2 d2 d1 vdd 0.3
nmos mnd2 d2 d1 vss 0.15
pmos mpd3 d3 d2 vdd 0.3
nmos mnd3 d3 d2 vss 0.15
pmos mpd4 d4 d3 vdd 0.3
nmos mnd4 d4 d3 vss 0.15
pmos mpd5 rn d4 vdd 0.4
nmos mnd5 rn d4 vss 0.2
align
pmos mpm7 rstmb rq vdd 0.6
nmos mnm7 rstmb rq vss 0.3
pmos mpm8 rstm rstmb vdd 1.2
nmos mnm8 rstm rstmb vss 0.6
align

# RESET DRIVERS
# Beside the pulse, because rstmb has a weak driver and rst a strong one
pmos mpr1 rst rstmb vdd 1.5
pmos mpr2 rst en vdd 1.5
nmos mnr1 rst rstmb nr1 1
nmos mnr2 nr1 en vss 1
pmos mpr4 rstb rst vdd 1
nmos mnr4 rstb rst vss 0.6
align

# OUTPUT
dff xfrm rstm fq en fq
pmos mpo frame fq vdd 3
nmos mno frame fq vss 1.5
align

}

# BUILD
set layout [budiv::build]
budiv::label_ports $layout {vdd vss clk en word_hi0 word_hi1 word_hi2 word_hi3 word_hi4 word_hi5 word_hi6
    word_lo0 word_lo1 word_lo2 word_lo3 word_lo4 word_lo5 word_lo6 frame}
select top cell
puts "AREA [box width] x [box height]"
gds write $out
quit -noprompt
