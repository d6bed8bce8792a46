source [file join [file dirname [file normalize [info script]]] budiv_cells.tcl]

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "budiv_div.gds"}]
load budiv_div -silent
namespace eval budiv {

# UPPER WORD BITS
# At the left end with the upper compare that reads them. sel2 and selb2 cross from the word select.
wsel xw7 sel2 selb2 match_hi7 match_lo7 u3 ub3
wsel xw6 sel2 selb2 match_hi6 match_lo6 u2 ub2
wsel xw5 sel2 selb2 match_hi5 match_lo5 u1 ub1
wsel xw4 sel2 selb2 match_hi4 match_lo4 u0 ub0

# UPPER COUNTER
# Flops in count order from the right, each beside its inverter and compare bit, with the compare tree in the
# middle of the four
tffu xff5 o4 rst rstb o5
inv xi5 o5 p5
xnor xx5 p5 o5 u3 x5
tffu xff4 o3 rst rstb o4
inv xi4 o4 p4
xnor xx4 p4 o4 u2 x4
pmos mph1 hd x2 vdd 1
pmos mph2 hd x3 vdd 1
pmos mph3 hd x4 vdd 1
pmos mph4 hd x5 vdd 1
nmos mnh4 nh3 x5 vss 2
nmos mnh3 nh2 x4 nh3 2
nmos mnh2 nh1 x3 nh2 2
nmos mnh1 hd x2 nh1 2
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

# LOW COUNTER
# The first two flops side by side, so that the carry y0 is short, then both compare bits
tffp xff1 y0 rstb rqb o1 y1
tff0 xff0 clki gq ck0 rq enb q0 y0
inv xi1 o1 p1
xnorf xx1 p1 o1 l1 x1
inv xi0a q0 qb0
inv xi0b q0 qb0
xnorf xx0 q0 qb0 l0 x0

# LOW DECODE
# Between the compare bits and the arms that take dec
pmos mpk4 pd1 force vdd 3.2
pmos mpk3 decb hm pd1 3.2
pmos mpk1 decb x0 vdd 1.6
pmos mpk2 decb x1 vdd 1.6
nmos mnk4 nd2 force vss 2.4
nmos mnk3 nd2 hm vss 2.4
nmos mnk2 nd1 x1 nd2 2.4
nmos mnk1 decb x0 nd1 2.4
align
pmos mpk5 dec decb vdd 4.8
nmos mnk5 dec decb vss 1.6
align

# WORD SELECT
# Between the low decode and the reset latch, so that a new word reaches the low compare, the match gate and
# both arms before the next clock phase. rstm crosses from the reset delay.
dff xsel rstm wb0 en sel0
pmos mps0 selb0 sel0 vdd 4.8
nmos mns0 selb0 sel0 vss 2.4
align
pmos mps1 sel1 selb0 vdd 4.8
nmos mns1 sel1 selb0 vss 2.4
align
wsel xw0 sel1 selb0 match_hi0 match_lo0 w0 wb0
pmos mps2 sel2 selb0 vdd 4.8
nmos mns2 sel2 selb0 vss 2.4
align
pmos mps3 selb2 sel2 vdd 4.8
nmos mns3 selb2 sel2 vss 2.4
align
wsel xw3 sel2 selb2 match_hi3 match_lo3 force forceb
wsel xw2 sel2 selb2 match_hi2 match_lo2 l1 lb1
wsel xw1 sel2 selb2 match_hi1 match_lo1 l0 lb0

# ZERO STATES
# Static decodes of the words for N=2 and N=3, beside the word select whose sel0 sets zs, and short of the rising-edge arm
pmos mpz1 nz3 match_hi1 vdd 1.2
pmos mpz2 zl match_hi2 nz3 1.2
nmos mnz1 zl match_hi1 vss 0.6
nmos mnz2 zl match_hi2 vss 0.6
align
pmos mpz3 zb match_hi3 vdd 0.6
pmos mpz6 zb zl vdd 0.6
nmos mnz3 zb match_hi3 nz1 0.6
nmos mnz6 nz1 zl vss 0.6
align
pmos mpz8 nz4 match_lo1 vdd 1.2
pmos mpz9 zll match_lo2 nz4 1.2
nmos mnz8 zll match_lo1 vss 0.6
nmos mnz9 zll match_lo2 vss 0.6
align
pmos mpz10 zlb match_lo3 vdd 0.6
pmos mpz11 zlb zll vdd 0.6
nmos mnz10 zlb match_lo3 nz5 0.6
nmos mnz11 nz5 zll vss 0.6
align
pmos mpz12 nz6 zlb vdd 2.4
pmos mpz13 zs sel0 nz6 2.4
nmos mnz12 zs zlb vss 0.8
nmos mnz13 zs sel0 vss 0.8
align

# RESET LATCH
# Between the word select and the falling-edge arm, near the first flop that rq clears
pmos mpl1a rq matchb vdd 4
pmos mpl1b rq matchb vdd 4
pmos mpl2 rq rqb vdd 4
pmos mpl3 rqb rn vdd 4
pmos mpl4 rqb rq vdd 4
nmos mnl1 rq matchb nl1 4
nmos mnl2 nl1 rqb vss 4
nmos mnl3 rqb rn nl2 3.2
nmos mnl4 nl2 rq vss 3.2
align

# RESET DELAY
# Beside the latch that it clears, and short of the word select that rstm clocks
pmos mpd1 d1 rq vdd 1.6
nmos mnd1 d1 rq vss 0.8
pmos mpd2 d2 d1 vdd 1.2
nmos mnd2 d2 d1 vss 0.6
pmos mpd5 rn d2 vdd 1.6
nmos mnd5 rn d2 vss 0.8
align
pmos mpm7 rstmb rq vdd 4
nmos mnm7 rstmb rq vss 2
pmos mpm8 rstm rstmb vdd 2.4
nmos mnm8 rstm rstmb vss 1.2
align

# COUNTER GATE
# Beside the falling-edge arm, so that qlb is short. gq runs back to the first flop from a wide pull-up.
pmos mpe enb en vdd 2.4
nmos mne enb en vss 1.2
pmos mpg1 gq qlb vdd 6
pmos mpg2 gq en vdd 1
nmos mng1 gq qlb ng1 2
nmos mng2 ng1 en vss 2
align
pmos mpg3 ck0 clkb vdd 2
pmos mpg4 ck0 gqb vdd 2
nmos mng3 ck0 clkb ng2 2
nmos mng4 ng2 gqb vss 2
pmos mpg5 gqb gq vdd 0.6
nmos mng5 gqb gq vss 0.3
align

# FALLING-EDGE ARM
# Left of the match gate, the rising-edge arm to its right, so that both arms reach it alike
pmos mpc6 hab en vdd 0.6
pmos mpc5 pc2 rq vdd 3
pmos mpc4 hab clki pc2 3
nmos mnc4 hab rq vss 2
align
pmos mpql4 qlb en vdd 0.6
pmos mpql1 qlb clkb pa1 2
pmos mpql2 pa1 dec vdd 2
pmos mpql3 pa1 wb0 vdd 2
pmos mpql6 pa1 hab vdd 2
nmos mnql1 qlb clki na3 3
nmos mnql2 na3 wb0 na4 3
nmos mnql3 na4 dec na5 3
nmos mnql4 na5 hab vss 3
align
pmos mpql5 ql qlb vdd 2.4
nmos mnql5 ql qlb vss 1.2
align

# CLOCK BUFFERS
# The clk pin sits here, between the first flop and the match gate, and drives only the clkb inverter.
pmos mpcka clkb clk vdd 3
pmos mpckb clkb clk vdd 3
nmos mnck clkb clk vss 3
pin_at clk [dict get [lindex $devices end] x]
align
pmos mpcia clki clkb vdd 4
pmos mpcib clki clkb vdd 4
pmos mpcic clki clkb vdd 4
nmos mncia clki clkb vss 3
nmos mncib clki clkb vss 3
align

# MATCH
# The rising-edge stack and the falling-edge stack are mirror images about matchb, with clki and clkb innermost.
nmos mnm6 nm5 ql vss 3
nmos mnm5 nm4 wb0 nm5 3
nmos mnm4 matchb clkb nm4 3
nmos mnm1 matchb clki nm1 3
nmos mnm2 nm1 w0 nm2 3
nmos mnm3 nm2 qr2 vss 3
pmos mpm6 matchb ql pm1 2
pmos mpm5 matchb wb0 pm1 2
pmos mpm4 matchb clkb pm1 2
pmos mpm1 pm1 clki vdd 2
pmos mpm2 pm1 w0 vdd 2
pmos mpm3 pm1 qr2 vdd 2
align

# RISING-EDGE ARM
pmos mpr5 qr2 clki pr2 2
pmos mpr6 pr2 qr1b vdd 2
pmos mpr16 pr2 zhcb vdd 2
nmos mnr13 qr2 enb vss 0.6
nmos mnr7 qr2 clki nr6 1.2
nmos mnr12 nr6 rq vss 1.2
nmos mnr5 qr2 clkb nr3 1.6
nmos mnr6 nr3 qr1b nr7 1.6
nmos mnr14 nr7 zhcb vss 1.6
align
pmos mpr4 qr1b en vdd 0.6
pmos mpr1 qr1b clkb pr1 3.2
pmos mpr14 pr1 zhc pr3 3.2
pmos mpr15 pr3 hcb vdd 3.2
pmos mpr17 pr3 zs pr4 3.2
pmos mpr2 pr4 dec vdd 3.2
pmos mpr3 pr4 w0 vdd 3.2
nmos mnr1 qr1b clki nr1 2
nmos mnr11 nr1 zhc vss 2
nmos mnr2 nr1 w0 nr2 2.4
nmos mnr3 nr2 dec nr5 2.4
nmos mnr15 nr1 zs nr5 2.4
nmos mnr4 nr5 hcb vss 2.4
align
pmos mpz7 zhcb zhc vdd 1.2
nmos mnz7 zhcb zhc vss 0.6
align
pmos mpz4 pz1 hcb vdd 4.8
pmos mpz5 zhc zb pz1 4.8
nmos mnz4 zhc hcb vss 1.6
nmos mnz5 zhc zb vss 1.6
align

# HOLD AFTER A RISING-EDGE MATCH
pmos mpc3 hcb en vdd 0.6
pmos mpc1 hcb clki pc1 3
pmos mpc2 pc1 rq vdd 3
nmos mnc1 hcb clki nc1 3
nmos mnc2 nc1 w0 nc2 3
nmos mnc3 nc2 qr2 vss 3
align

# RESET DRIVERS
# Beside the pulse, because rstmb has a weak driver and rst a strong one
pmos mpr7 rst rstmb vdd 4
pmos mpr8 rst en vdd 4
nmos mnr8 rst rstmb nr4 4
nmos mnr9 nr4 en vss 4
pmos mpr9 rstb rst vdd 4
nmos mnr10 rstb rst vss 2
align

# OUTPUT
# Beside the reset pulse, whose rstm clocks it
dff xfrm rstm fq en fq
pmos mpoa frame fq vdd 3
pmos mpob frame fq vdd 3
nmos mno frame fq vss 3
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

