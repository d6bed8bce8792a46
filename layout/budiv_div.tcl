source [file join [file dirname [file normalize [info script]]] budiv_cells.tcl]

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "budiv_div.gds"}]
load budiv_div -silent
namespace eval budiv {

# UPPER COUNTER
# Flops in count order from the right, each beside its inverter and compare bit, with the compare tree in the
# middle of the four
tffu xff5 o4 rst rstb o5
inv xi5 o5 p5
xnor xx5 p5 o5 u3 x5
tffu xff4 o3 rst rstb o4
inv xi4 o4 p4
xnor xx4 p4 o4 u2 x4
pmos mph1 hd x2 vdd 0.5
pmos mph2 hd x3 vdd 0.5
pmos mph3 hd x4 vdd 0.5
pmos mph4 hd x5 vdd 0.5
nmos mnh4 nh3 x5 vss 1
nmos mnh3 nh2 x4 nh3 1
nmos mnh2 nh1 x3 nh2 1
nmos mnh1 hd x2 nh1 1
align
inv xih hd hdd
xnor xx3 p3 o3 u1 x3
inv xi3 o3 p3
tffu xff3 o2 rst rstb o3
xnor xx2 p2 o2 u0 x2
inv xi2 o2 p2
tffu xff2 o1c rst rstb o2

# UPPER MATCH
# Beside the clock buffers of bit 1, which clock both flops
hff xhma o1c hdd rst rstb hmba
inv xi1c p1 o1c
inv xi1d o1c p1c
hff xhmb p1c hdd rst rstb hmbb
wsel xhms l1 lb1 hmba hmbb hmb hm

# LOW COUNTER AND DECODE
# Between the first two flops, so that q0 and o1 reach their compare bits short
tffp xff1 y0 rstb rqb o1 y1
inv xi1 o1 p1
xnorf xx1 p1 o1 l1 x1
pmos mpk4 pd1 force vdd 1.6
pmos mpk3 decb hm pd1 1.6
pmos mpk1 decb x0 vdd 0.8
pmos mpk2 decb x1 vdd 0.8
nmos mnk4 nd2 force vss 1.2
nmos mnk3 nd2 hm vss 1.2
nmos mnk2 nd1 x1 nd2 1.2
nmos mnk1 decb x0 nd1 1.2
align
pmos mpk5 dec decb vdd 1.6
nmos mnk5 dec decb vss 0.8
align
xnorf xx0 q0 qb0 l0 x0
inv xi0a q0 qb0
inv xi0b q0 qb0
tff0 xff0 clk gq ck0 rq enb q0 y0

# COUNTER GATE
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

# FALLING-EDGE ARM
# Left of the match gate, the rising-edge arm to its right, so that both arms reach it alike
pmos mpc6 hab en vdd 0.3
pmos mpc5 pc2 rq vdd 1.5
pmos mpc4 hab clk pc2 1.5
nmos mnc4 hab rq vss 1
align
pmos mpql4 qlb en vdd 0.3
pmos mpql1 qlb clkb pa1 1
pmos mpql2 pa1 dec vdd 1
pmos mpql3 pa1 wb0 vdd 1
pmos mpql6 pa1 hab vdd 1
nmos mnql1 qlb clk na3 1
nmos mnql2 na3 wb0 na4 1
nmos mnql3 na4 dec na5 1
nmos mnql4 na5 hab vss 1
align
pmos mpql5 ql qlb vdd 1.2
nmos mnql5 ql qlb vss 0.6
align

# CLOCK COMPLEMENT
# The clk pin sits here, between the first flop and the match gate.
pmos mpck clkb clk vdd 1.5
nmos mnck clkb clk vss 0.75
pin_at clk [dict get [lindex $devices end] x]
align

# MATCH
# The rising-edge stack and the falling-edge stack are mirror images about matchb, with clk and clkb innermost.
nmos mnm6 nm5 ql vss 1.5
nmos mnm5 nm4 wb0 nm5 1.5
nmos mnm4 matchb clkb nm4 1.5
nmos mnm1 matchb clk nm1 1.5
nmos mnm2 nm1 w0 nm2 1.5
nmos mnm3 nm2 qr2 vss 1.5
pmos mpm6 matchb ql pm1 1
pmos mpm5 matchb wb0 pm1 1
pmos mpm4 matchb clkb pm1 1
pmos mpm1 pm1 clk vdd 1
pmos mpm2 pm1 w0 vdd 1
pmos mpm3 pm1 qr2 vdd 1
align

# RESET LATCH
# Beside the match gate, so that rq reaches the first flop and both arms short. Its delay chain follows the hold.
pmos mpl1 rq matchb vdd 1
pmos mpl2 rq rqb vdd 1
pmos mpl3 rqb rn vdd 0.4
pmos mpl4 rqb rq vdd 0.4
nmos mnl1 rq matchb nl1 1
nmos mnl2 nl1 rqb vss 1
nmos mnl3 rqb rn nl2 0.4
nmos mnl4 nl2 rq vss 0.4
align

# RISING-EDGE ARM
pmos mpr5 qr2 clk pr2 1
pmos mpr6 pr2 qr1b vdd 1
pmos mpr16 pr2 zhcb vdd 1
nmos mnr13 qr2 enb vss 0.3
nmos mnr7 qr2 clk nr6 0.6
nmos mnr12 nr6 rq vss 0.6
nmos mnr5 qr2 clkb nr3 0.8
nmos mnr6 nr3 qr1b nr7 0.8
nmos mnr14 nr7 zhcb vss 0.8
align
pmos mpr4 qr1b en vdd 0.3
pmos mpr1 qr1b clkb pr1 1.6
pmos mpr14 pr1 zhc pr3 1.6
pmos mpr15 pr3 hcb vdd 1.6
pmos mpr17 pr3 zs pr4 1.6
pmos mpr2 pr4 dec vdd 1.6
pmos mpr3 pr4 w0 vdd 1.6
nmos mnr1 qr1b clk nr1 1
nmos mnr11 nr1 zhc vss 1
nmos mnr2 nr1 w0 nr2 1.2
nmos mnr3 nr2 dec nr5 1.2
nmos mnr15 nr1 zs nr5 1.2
nmos mnr4 nr5 hcb vss 1.2
align
pmos mpz7 zhcb zhc vdd 0.6
nmos mnz7 zhcb zhc vss 0.3
align
pmos mpz4 pz1 hcb vdd 2.4
pmos mpz5 zhc zb pz1 2.4
nmos mnz4 zhc hcb vss 0.8
nmos mnz5 zhc zb vss 0.8
align

# HOLD AFTER A RISING-EDGE MATCH
pmos mpc3 hcb en vdd 0.3
pmos mpc1 hcb clk pc1 1.5
pmos mpc2 pc1 rq vdd 1.5
nmos mnc1 hcb clk nc1 1.5
nmos mnc2 nc1 w0 nc2 1.5
nmos mnc3 nc2 qr2 vss 1.5
align

# RESET DELAY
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
pmos mpm7 rstmb rq vdd 2
nmos mnm7 rstmb rq vss 1
pmos mpm8 rstm rstmb vdd 1.2
nmos mnm8 rstm rstmb vss 0.6
align

# RESET DRIVERS
# Beside the pulse, because rstmb has a weak driver and rst a strong one
pmos mpr7 rst rstmb vdd 2
pmos mpr8 rst en vdd 2
nmos mnr8 rst rstmb nr4 2
nmos mnr9 nr4 en vss 2
pmos mpr9 rstb rst vdd 2
nmos mnr10 rstb rst vss 1
align

# OUTPUT
# Beside the reset pulse, whose rstm clocks it
dff xfrm rstm fq en fq
pmos mpo frame fq vdd 3
nmos mno frame fq vss 1.5
align

# WORD SELECT
# Beside the reset pulse, whose rstm clocks the select flop. w0 and wb0 reach the match gate and both arms
# past the reset drivers. The select drivers sit among the eight word bits.
dff xsel rstm wb0 en sel0
wsel xw0 sel1 selb0 match_hi0 match_lo0 w0 wb0
wsel xw1 sel1 selb0 match_hi1 match_lo1 l0 lb0
wsel xw2 sel1 selb0 match_hi2 match_lo2 l1 lb1
pmos mps0 selb0 sel0 vdd 2.4
nmos mns0 selb0 sel0 vss 1.2
align
pmos mps1 sel1 selb0 vdd 2.4
nmos mns1 sel1 selb0 vss 1.2
align
wsel xw3 sel1 selb0 match_hi3 match_lo3 force forceb
wsel xw4 sel1 selb0 match_hi4 match_lo4 u0 ub0
wsel xw5 sel1 selb0 match_hi5 match_lo5 u1 ub1
wsel xw6 sel1 selb0 match_hi6 match_lo6 u2 ub2
wsel xw7 sel1 selb0 match_hi7 match_lo7 u3 ub3

# ZERO STATES
# Static decodes of the words for N=2 and N=3, at the right end with the word pins they read
pmos mpz1 nz3 match_hi1 vdd 0.6
pmos mpz2 zl match_hi2 nz3 0.6
nmos mnz1 zl match_hi1 vss 0.3
nmos mnz2 zl match_hi2 vss 0.3
align
pmos mpz3 zb match_hi3 vdd 0.3
pmos mpz6 zb zl vdd 0.3
nmos mnz3 zb match_hi3 nz1 0.3
nmos mnz6 nz1 zl vss 0.3
align
pmos mpz8 nz4 match_lo1 vdd 0.6
pmos mpz9 zll match_lo2 nz4 0.6
nmos mnz8 zll match_lo1 vss 0.3
nmos mnz9 zll match_lo2 vss 0.3
align
pmos mpz10 zlb match_lo3 vdd 0.3
pmos mpz11 zlb zll vdd 0.3
nmos mnz10 zlb match_lo3 nz5 0.3
nmos mnz11 nz5 zll vss 0.3
align
pmos mpz12 nz6 zlb vdd 1.2
pmos mpz13 zs sel0 nz6 1.2
nmos mnz12 zs zlb vss 0.4
nmos mnz13 zs sel0 vss 0.4
align

}

# BUILD
set layout [budiv::build]
budiv::label_ports $layout {vdd vss clk en match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6
    match_hi7 match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7 frame}
select top cell
puts "AREA [box width] x [box height]"
gds write $out
quit -noprompt
