Design notes
============

Each design failure met while building BUDIV, with its cause and the fix
taken. Figures are schematic unless a line says otherwise, and each names the
run that showed it.

Divider
-------

Reset pulse outlasting the half-period
  The first reset was the match ORed with a delayed copy of itself. It lasted
  600 to 760 ps at tt, because the match holds until the compare sees the
  cleared counter, and it swallowed the falling edge after a rising-edge
  match, so N=9 counted 10 (divider bench, tt, ratio 9). The reset is now a
  one-shot on the rising edge of the match, five inverter delays long, about
  200 ps at tt and 330 ps at ss_cold.

Reset fight in the counter flops
  The PMOS that charges the internal node under reset sat in series with the
  clock PMOS, so the output NMOS fought the output pull-up for about 140 ps.
  The reset now charges that node straight from vdd, and the output NMOS is
  1.2 um wide.

First flop not cleared
  A late falling-edge match had its reset straddle the rising clock edge. The
  internal node was charged only through the clock-gated PMOS, and the AND
  path had too little time. The direct reset charge is now in the first flop
  too, beside its AND gate and output NMOS.

Word flop latched at the wrong time
  Latching the clock level at the end of reset made N=9 count 10, because
  the level that decides the next word is the one at the match. The word flop
  now takes bit 0 of the word in use on the match pulse. At a true match that
  equals the clock level and is static, so it cannot race a clock edge.

Word flop reset value
  An even N that started on word_lo would match on falling edges for ever,
  which is the slow ripple path. en low now sets the select to word_hi.

False match while the word switches
  Bit 0 of the word now switches two inverters before the other bits. At odd
  N its new value always differs from the clock level, so no mixture of old
  and new bits can match.

Divider too slow for 850 MHz (first attempt)
  With six negative-edge TSPC toggle flops of two stages each, a flop takes
  130 to 150 ps from clock to output at tt against the plan's 60 ps at
  ss_cold, and the compare 200 to 260 ps to its match against 150 ps. A kit
  inverter driving four times its own size takes 66 ps at tt, so the plan's
  budget is about one gate a bit. The first cut counts N=2, 3, 9 and 10 at
  850 MHz at tt, but N=63 counts 64 at tt, N=9 and 10 count 13 and 12 at
  ss_cold, and N=32 at 800 MHz at tt counts 34. Duty at N=3 is 39.5% at tt,
  because a falling-edge match waits for the ripple and a rising-edge match
  does not (divider bench, schematic, ``signoff sim signoff/budiv.toml
  divider --schematic --samples 0``).

Early compare and one-gate carries (second attempt)
  The match W = word is now decoded one input half-period early, as
  W = word - 1, and fires on the clock edge that makes W = word, so the
  compare has a whole half-period to settle. The count bits of word - 1 equal
  word_lo[6:1] for both words, because word_hi = word_lo + 1, so the six-bit
  compare is static and only bit 0 of the word is chosen by the select flop.
  word_hi[6:1] is left unconnected in the divider. Each carry comes from a
  flop's internal node, one gate a bit, with the flops alternating negative
  and positive edge. The match gate takes the clock on both edges through
  equal stacks, so rising- and falling-edge matches have the same latency.
  This counts N=2, 3, 9, 10 and 63 at 850 MHz at tt and ff_cold with duty
  50.0 to 52.6%, and N=12 at 300 MHz at every corner the loop needs, but at
  ss_hot only N=10 and 63 pass and at ss_cold none does (divider bench,
  schematic, ``scripts/ratio_sweep.sh CORNER 2 3 9 10 63``). The maximum
  input frequency at N=32 is 1.0 GHz at tt and 450 MHz at ss_cold (a copy of
  the divider bench at other input frequencies). A kit inverter's fanout-of-4
  delay is 48 ps at tt and 71 ps at ss_cold, so the plan's 60 ps a flop is
  less than one gate at ss_cold. At ss_cold bit 2 reached only 0.79 V before
  its carry pulse ended at the next rising clock edge.

Gated counter clock
  Gating the first flop's clock with a NAND added 70 to 110 ps to every count
  at tt. The gating now sits in the first flop's supply side.

Charge sharing in the first flop
  With the clock transistor at the top of a shared stack, the stored charge
  toggled bit 0 on rising clock edges and N=9 divided by 7 at tt. The supply
  node is now driven as the inverse of the gate signal, with the clock
  transistor next to the output.

Operating point with en low
  The carry node floated while en was low, and one node had only its wire
  capacitor, so the operating point failed. The carry node now has a small
  pull-down while en is low.

Arming flop missing a late compare
  An edge-sampled arming flop for falling-edge matches missed a compare that
  settled 55 ps after the clock rose (N=9, tt). A latch open while the clock
  is high replaced it.

Divider bench silent on a wrong count
  When the count was wrong, the deck's measures found no edge, and the run
  printed no figure. The deck now counts the frame edges that exist first and
  measures only those, and prints a wrong period as ratio_error.

Pump
----

Mismatch over mismatch samples
  The nominal pump holds its up and down currents within 0.63 to 2.14% at
  every corner and in both bands, and three mismatch samples at tt gave 0.68
  to 1.87%. The CI run's 20 samples in each band gave up to 6.2% (tt, band 0,
  sample 9), with 4 of 40 runs above 5%. The balancer's DC loop gain is only
  7 to 29 dB, so its input pair offset and the mismatch of its mirrors reach
  the output current. The likely fix is more gain in the balancer and longer
  mirror devices, which has not been tried yet.

Leakage onto vctrl
  The gate-switched PMOS mirror keeps about 1 uA flowing between pulses, and
  its output device passes 3 to 15% more than the cancelling sink takes, so
  100 to 400 nA leak onto vctrl against the plan's 30 pA (cp bench,
  ``leak_pa``, every corner). It sets the control ripple of 61 mV at N=12 and
  79 mV at N=32 at tt (lock bench). A current-steering output switch that
  dumps to a node held at the output's voltage, or a second loop that nulls
  the current between pulses, is needed.

Balancer latch at ff_hot
  The NMOS pair's drain on the x side was vbal itself. With the input at
  0.75 V its tail sat near vbal's level, so that device went into triode and
  the loop became positive feedback at DC, with 21.5% mismatch at ff_hot in
  band 0. Every pair drain now goes to a diode, and all four pair currents
  reach vbal through mirrors (1.63% there now).

Balancer phase margin at the fast corners
  After that fix the margin was 37 to 38 degrees at ff, because the vbal pole
  sat near 20 MHz. The capacitor on x was raised from 30 by 30 um to 45 by
  45 um, and the least margin is now 56.9 degrees (loops bench, CI run).

VCO
---

Bands missed at the slow and fast corners (first attempt)
  The first cut meets the plan's margins at tt (band 0 159 to 457 MHz, band 1
  238 to 891 MHz over 0.3 to 0.75 V). For the same starving current the ring
  runs at about 0.70 times its typical speed at ss_cold, 0.80 to 0.91 at
  ss_hot and 1.0 to 1.27 at ff, so the band edges move with it. Band 0 tops
  out at 371 MHz at ss_hot and about 286 MHz at ss_cold, band 1 at 657 and
  570 MHz, and at ff_hot the bottoms are 254 and 410 MHz (vco bench,
  schematic, every corner, both bands). Kvco at the low band's lock point
  is 0.85 GHz/V at tt against the plan's 0.6, and spans 0.50 to 0.98 GHz/V
  over the corners. The ceiling clamp is a fixed current, so the ceiling
  follows the ring's speed, 1326 MHz at ff_cold.

Retuned converter (second attempt)
  Wider starving devices (4 um and 8 um at 0.3 um), a doubled output mirror,
  a 70 um degeneration resistor and a smaller floor met ss_hot band 0 (204 to
  462 MHz) but pushed the ff_hot band 0 bottom to 298 MHz and Kvco at tt to
  1.27 GHz/V. The misses only moved between corners, and the change was
  reverted. A larger tail current barely moved ss_cold (ceiling 612 to
  656 MHz), because at 1.08 V and -40 C the output mirror and the starving
  diode run out of headroom.

Lock-point search in the vco bench
  The search divided by zero when the target frequency was out of reach at a
  slow corner, and the first point ended before the ring had started at
  ss_cold. The search now stops when two runs give the same frequency, and
  the first point runs 220 ns. Duty is now taken at the clk pin, not at the
  ring's output.

Converter that tracks the ring (third attempt)
  We replaced the converter's input pair by one NMOS degenerated by rppd,
  clamped by a mirror, with a PMOS on a threshold replica subtracting a
  current that grows at the fast corners, a PMOS leg on vctrl that empties
  the mirror at the bottom of the range, and the band switch at the source
  of the band devices. It meets every vco row at every corner, with the
  plan's margins (tt band 0 71 to 645 MHz, band 1 81 to 1222 MHz, ss_cold
  136 to 533 and 322 to 905 MHz, ff_hot 180 to 588 and 347 to 1164 MHz;
  vco bench, schematic). It was not taken into the loop, because Kvco at the
  lock point is 1.88 GHz/V in the low band and 3.28 GHz/V in the high band
  at tt and spans 0.84 to 4.93 GHz/V over the corners, three times the loop
  table's value and far outside its 8% spread. The high-band ceiling reaches
  1.8 GHz at ff_cold, duty at the clk pin reaches 59.6% at ff_hot and the
  VCO takes 294 uW at 800 MHz. The first attempt's VCO stays in the macro
  until the loop table is redone around a wider Kvco. Its first lesson
  stands: the first cut's input pair has no headroom at 0.3 V and turns on
  only near 0.75 V at ss_cold, and a single 28.8 um PMOS finger gave less
  current than a 7.2 um one, so wide devices are split into repeated
  instances.

Whole macro
-----------

Operating point at ss_cold
  The operating point of the whole macro failed at ss_cold with en low, in
  the startup bench and in the lock bench's searches, because the dynamic
  nodes of the detector and the divider have no DC path while they are held.
  A first fix started the startup bench from every node at 0 V, but then the
  filter starts at 0 V instead of its preset and the figure is not the one
  the row asks for (190 ns at tt in the high band against 71 ns). The bench
  now sets a 1 TOhm shunt on every node, which lets the operating point
  converge and adds 1 pA per volt.

High band at ss_cold does not start
  From enable at ss_cold in the high band (N=32), frame has not toggled twice
  390 ns later, while the low band starts in 99 ns (startup bench,
  schematic). The VCO starts from the preset above the divider's maximum at
  that corner, 450 MHz at N=32, so the divider miscounts. This is the case of
  the design review in which the VCO outruns the divider. It stays open until
  the divider is faster at ss_cold or the ceiling follows the divider's
  maximum.

Lock bench
----------

Search for the lock point
  The search for the locked control voltage took six VCO runs of 124 to
  224 ns each, 10 to 15 minutes of the bench. It now takes two runs of the
  VCO with its real loads and a staircase on the control: five coarse levels
  from 0.25 to 0.85 V, then three levels 20 mV apart around the coarse guess.
  A parabola through the fine levels gives the lock point and Kvco there. At
  tt, N=12 it found 0.46543 V against the six-run search's 0.46539 V, and the
  whole search and the pump run now take 2.7 minutes (lock bench, tt,
  schematic, first-cut circuits).

Simulator options of the closed loop
  A 500 ns slice of the closed loop at N=12 took 277 s at reltol=1e-4 on
  Sparse, 168 s at 1e-3 and 141 s at 1e-3 on KLU, with frame edges within
  20 ps of the tight run after 500 ns. The lock bench's own decks now run at
  1e-3 on KLU. Against the tight run of the whole bench at tt, N=12 (the
  six-run search, 1e-4, Sparse), settle_cycles stayed at 32 and power_mw
  moved from 0.2691 to 0.2694 mW, and the bench took 13.4 minutes against
  about 35 (both runs with other simulations sharing the machine, first-cut
  circuits). KLU is not used for any deck with a noise analysis, which it
  cannot run.
