budiv divider maximum bench

.param ratio=13
* the input frequency is stepped by the control section over the grid below
.param fin=1e9
.param ten=3n

* SUPPLIES
vsup vdd 0 {vdd}

* CONSTANTS FOR THE MEASUREMENT
vratio nratio 0 {ratio}

* RATIO PINS
vr0 r0src 0 {vdd*(ratio - 2*floor(ratio/2))}
vr1 r1src 0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
vr2 r2src 0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
vr3 r3src 0 {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
vr4 r4src 0 {vdd*(floor(ratio/16) - 2*floor(ratio/32))}
vr5 r5src 0 {vdd*(floor(ratio/32) - 2*floor(ratio/64))}
rr0 r0src ratio0 1k
rr1 r1src ratio1 1k
rr2 r2src ratio2 1k
rr3 r3src ratio3 1k
rr4 r4src ratio4 1k
rr5 r5src ratio5 1k
* band only sets the filter's units, which these nets would switch in the macro
vband bandsrc 0 0
rband bandsrc band 1k
xctrl vdd 0 ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7
+ match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7
+ band unit2 unit3 unit4 unit5 budiv_ctrl

* INPUT CLOCK
* as in the divider bench, 100 ps edges through 50 Ohm into two inverters sized as the VCO's output buffer
vclk clksrc 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/fin - 100p} {1/fin})
rclk clksrc clkin 50
XMPB1 ob clkin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1 ob clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB2 clk ob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNB2 clk ob 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cob ob 0 1f

* ENABLE
ven ensrc 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
ren ensrc en 50

* DEVICE UNDER TEST AND LOADS
xdiv vdd 0 clk en
+ match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7
+ match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7 frame budiv_div
xclkbuf vdd 0 clk en clkpin budiv_clkbuf
cclkpin clkpin 0 50f
rrefl refl 0 10k
xpfd vdd 0 refl frame en up upb dn dnb budiv_pfd
cframe frame 0 20f

.control
save v(frame) v(en) v(vdd) v(nratio)

* GRID
* Each frequency runs from enable through seven matches. As in the divider bench the first frame rise leaves
* the output flop's reset state, so the two periods after the second rise are measured.
* fmax_mhz is the highest frequency of the grid up to which every point counts right, and 0 when the
* first fails, so a divider that stalls or miscounts at the bottom of the grid always fails.
* The state between runs is kept in shell variables, since each run makes new vector plots.
set fmax = 0
set failed = 0
foreach fhz 1.0e9 1.1e9 1.2e9
  if $failed = 0
    alterparam fin = $fhz
    reset
    let tstop = 3e-9 + (3.5*@vratio[dc] + 4)/$fhz
    tran 10p $&tstop 0 20p
    let vhalf = v(vdd)[0]/2
    let ratio = v(nratio)[0]
    meas tran t_en when v(en)=vhalf rise=1

    * FRAME EDGES
    * rises are counted first and only those that exist are measured, so no measure fails
    let npts = length(time)
    let above = v(frame) gt vhalf
    let after = time gt t_en
    let up = above[1,npts-1]*(1 - above[0,npts-2])*after[1,npts-1]
    let rises = mean(up)*length(up)
    let good = 0
    if rises > 3.5
      meas tran r2 when v(frame)=vhalf rise=2 td=t_en
      meas tran r3 when v(frame)=vhalf rise=3 td=t_en
      meas tran r4 when v(frame)=vhalf rise=4 td=t_en
      let e1 = abs((r3 - r2)*$fhz - ratio)
      let e2 = abs((r4 - r3)*$fhz - ratio)
      if e1 < 0.01
        if e2 < 0.01
          let good = 1
        end
      end
    end
    let fmhz = $fhz/1e6
    if good = 1
      set fmax = "$&fmhz"
      echo "counts at $&fmhz MHz"
    else
      set failed = 1
      echo "miscounts at $&fmhz MHz"
    end
  end
end

let fmax_mhz = $fmax
print fmax_mhz
.endc

.end
