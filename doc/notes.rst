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
