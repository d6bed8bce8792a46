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

Retimed match (third to eighth attempts)
  We rebuilt the match as the revised plan asks. The compare word became
  the count one whole input period before its firing edge
  (word[6:1] = word / 2 - 1), a latch open while the clock is high armed
  falling-edge matches and froze the first flop, a second latch open while
  the clock is low carried a rising-edge arm across the falling edge, and
  the rising-edge arm held the falling-edge latch clear until the next
  falling edge. Six variants were tried, and none is in the macro.

  - A full-level ripple of negative-edge flops counted N=9 at tt, but gave
    no frame edge at ss_cold. Each flop took 180 to 300 ps there, so the
    ripple and compare took about 1.1 ns and a passing state was still
    present at the capture.
  - Positive-edge flops clocked by the complement of the bit below needed a
    node shunt for the operating point at ss_cold and then counted 13 at
    N=9.
  - One-gate carries from the flops' internal nodes, with bit 1 clocked by
    the level of bit 0 so that each carry lasts a whole period, counted N=9
    at tt. At ss_cold the carries still took 170 to 290 ps each, the
    ripple from 15 to 16 took about 1.17 ns, and the compare from the last
    bit to the match about 370 ps.
  - Wider compare gates left the falling-edge decode arriving at the
    capture edge at ss_cold, and at ss_hot the first flop's freeze fell
    after the falling edge (N=9 counted 6 with 18% duty).
  - All upper bits on positive edges with carry inverters gave ratio errors
    of 1.83 at ss_cold and -3 at ss_hot at N=9.
  - Driving the first flop's freeze from one NOR gave -3.8 and -3.0 at the
    slow corners, and broke N=3, 10 and 63 at tt and N=3, 9 and 10 at
    ff_cold, for a cause not found.

  Every figure is from the divider bench on the schematic
  (``signoff sim signoff/budiv.toml divider --corner C --schematic
  --samples 0 --at ratio=R``). The cause common to all is that a TSPC
  carry stage with its real loads takes 170 to 290 ps at ss_cold, against
  the plan's budget of about one fanout-of-4 inverter (71 ps), and the
  compare about 370 ps. A pure ripple counter cannot reach 850 MHz at
  ss_cold unless its carries get about twice as fast and the compare is
  restructured, for example by a synchronous low bit pair or by decoding
  the upper bits a whole period earlier still. The first cut stays in the
  macro, and divider_count, divider_duty and divider_duty_samples stay in
  ``signoff/pending``.

Upper compare registered a block ahead (ninth attempt)
  The ninth attempt takes the long ripple out of the per-period path. The
  count splits into the low pair (bits 0 and 1) and the upper four bits,
  which change only when bit 1 falls. The state to decode is one period
  before the firing edge, S = floor(word / 2) - 1, and the control logic
  packs for each word its clock-edge bit, the low pair of S, a force bit
  for an upper part of 0, and the upper part less one (match_hi and
  match_lo, eight bits each). Flops clocked by the counter compare the
  upper bits with that word a whole block early, so the per-period decode
  is only the low pair, the registered upper match and the clock phase.
  Six faults were met and mended on the way (divider bench, schematic).

  - One upper-match flop on bit 2's edge counted N=9 at tt but gave no frame
    edge at ss_cold. Bit 1 settled 0.47 to 0.54 ns after the falling edge,
    the upper match 0.84 to 0.92 ns and the decode 1.15 ns. Two upper-match
    flops now take the same compare, one clocked at the block's end for a
    low pair of 2 or 3 and one when bit 1 rises for 0 or 1, so the upper
    match settles at least two periods before its state.
  - N=10 counted 12 at ss_cold and N=2 and 3 gave no edges, because the
    path from the match through the reset latch to the first flop took
    454 ps, and q0 cleared after the next falling edge. The first flop's
    reset gate now takes the reset latch directly, two gates earlier, and
    bit 1 is cleared from the latch's complement so that it never clears
    after bit 0.
  - Bit 1 rose 610 ps after the falling edge, after its clock pulse had
    ended, because its load had doubled. Its output devices are wider and
    it drives one inverter.
  - At N=2 the cleared count reached the decode about 770 ps after the match
    against a 588 ps half period. A static N=2 flag arms both rising-edge
    latches through the post-match hold.
  - At N=3 a hold set by the reset pulse outlasted the low phase after a
    falling-edge match. The rising arm's hold is now set only by a copy of
    the rising-match stack, and a static N=3 flag arms the rising latch in
    the high phase after the falling match.
  - N=9 counted 10 at ss_cold, because the word select after a falling
    match took 1.12 ns and the falling arm stayed set for an extra period.
    A separate hold clears the falling arm after any match, and two strong
    inverters drive the word select.

  The divider now counts N=2, 3, 9, 10 and 63 at 850 MHz at every corner,
  with duty at N=9 and 10 from 50.21 to 50.87% and 50.40 and 50.87% at
  ss_cold. N=9 over 20 samples at ss_hot gives 50.42 to 50.69%. The reset
  pulse is 227 to 229 ps at ff_cold and still clears every flop. The
  divider takes 200 uW at N=9 and 166 uW at N=10 at tt, within the plan's
  250 uW, but 420 uW at N=2 and 351 uW at N=3, where the reset runs every
  one or two periods. Duty at N=2 is 54.2% at ss_cold, because the output
  flop's rise and fall delays differ. It is not a locked row, but the ratio
  sweep judges duty at every ratio.

Divider maximum at N=13
  The divmax bench counts N=2, 3 and 13 on a grid of 1000, 1100 and
  1200 MHz. At ss_cold N=2 holds to 1100 MHz, but N=13 miscounts at
  1000 MHz. Bit 1 settles 414 ps after the falling edge and the low pair's
  decode needs 430 ps more (inverter 147 ps, transmission gate 60 ps,
  decode gate and inverter 224 ps), so the arming latch misses a 1000 ps
  period. The low pair's decode is the next path to speed up.

Divider below the VCO's ceiling at the slow corners
  The ceiling bench runs the VCO in the high band with vctrl at vdd and
  its real loads, then clocks the divider bench at 1.05 times that
  frequency at N=2, 3 and 13. At ss_cold the VCO reaches 881.5 MHz and
  the divider gives too few frame edges at 925.6 MHz at all three ratios,
  and at ss_hot 900.0 MHz and 945.0 MHz. At tt (1265.9 and 1329.2 MHz),
  ff_cold (1678.1 and 1762.0 MHz) and ff_hot (1534.2 and 1610.9 MHz) it
  counts within 1.44e-04 periods (ceiling bench, extracted divider, ``signoff sim signoff/budiv.toml
  ceiling --corner C``). The VCO needs at least 840 MHz at 0.75 V at the
  slow corners, so its ceiling cannot come down far, and the divider's
  slow-corner maximum is what has to rise. With the VCO's clock comparator
  the CI run gives ceilings of 892.8 MHz at ss_cold and 910.8 MHz at
  ss_hot, and the divider again gives too few frame edges at 937.5 and
  956.3 MHz there.

Divider maximum bench
  A bench that bisects the input frequency from 500 to 1500 MHz over five
  dividers at N=2, 3, 32, 33 and 63 in one deck took about 10 minutes for
  its first point at one corner, against a budget of 10 minutes for the
  whole bench, and it timed the first frame period after enable, which the
  first-cut divider does not hold steady. It was dropped for the divmax
  bench's fixed grid of three frequencies.

Divider at N=4 at the slow corners (open)
  The ratio sweep at ss_cold found N=4 dividing by 12, and a run by hand
  at ss_hot gives the same. After a rising-edge match at N=4 the next match
  fires two input periods later, so the hold on the rising-edge arm (hcb)
  must release and the first arming latch must take the decode within the
  first period. At ss_cold the reset latch lets go about 0.65 ns after the
  match, just after the next falling edge, so hcb is pulled up for only
  the last 150 ps of that low phase. When clk rises it shares its charge
  with the discharged nodes of its own pull-down stack and sags from 1.01
  to 0.76 V, and the first latch, whose decode arrives 270 ps into the
  high phase, only reaches 0.78 V and misses. N=2 and N=3 have arms of
  their own for this window, and N=5 and above have a period more.
  Two trials by hand at ss_cold, N=4 (divider bench, schematic):

  - qr2 at the top of hcb's pull-down stack and clk at the bottom, so hcb
    no longer shares its charge. The first three matches then come two
    periods apart, but the fourth reset pulse ends later still and hcb
    rises only to 0.71 V, so that match is missed (divides by 4, then 12).
  - the same with a weak half keeper on hcb. Every match then fires, but
    each one later than the last after its rising edge (0.03, then 0.14
    periods), because the arm arrives after the clock edge and the next
    reset ends later in turn, so the count still drifts (ratio_error 0.17).

  Neither went into the divider. The loop from match through reset to the
  next arm needs to be shorter than two periods at the slow corners, for
  example with an arm for N=4 taken from the match itself, as N=2 has.

  On the schematic as it now stands, after the drawn divider's wider
  devices, N=4 counts at both slow corners (6.5e-06 periods and 52.08% at
  ss_cold, -2e-06 and 52.02% at ss_hot, divider bench, schematic). The
  fault is left on the extracted netlist only, where it miscounts at
  ss_cold.

Divider at N=4 on the drawing (third attempt)
  On the extracted netlist at ss_cold the reset latch lets go 0.9 ns after
  the firing edge, 150 ps before the next rising edge, so hcb reaches only
  0.75 V and sags to 0.6 V when clk rises. We added h4, a NOR of a static
  N=4 flag (match_hi bits 0, 1 and 3 set, bit 2 clear) and qr2, beside hcb
  in the first rising-edge latch. qr2 is high from the arm until the
  match's own latch clears it, so h4 covers the stale decode at the firing
  edge and lets go 0.5 ns later, without waiting for the reset.

  - With h4 patched into the committed drawing's extracted netlist, N=4
    counts at ss_cold (6.5e-06 periods, 51.97%).
  - Drawn with the clock buffers moved (see "Clock buffers halfway" under
    Layout), N=4 counts at ss_cold and ss_hot (-1.05e-05 and -2e-06,
    51.87% at ss_hot), but N=3 at ss_cold counts 4. The h4 PMOS in series
    with hcb's made the clear of the first latch a four-device stack, and
    qr1b reached only 0.5 V before the falling edge. Two instances of each
    of the two PMOS restored it (N=3 -5.0e-05, 55.47%, patched netlist).
  - With that, N=63 miscounts at ss_cold on every drawing we tried. After
    a rising-edge match q0 floats high through the high phase, and the new
    word flips the bit-0 compare gate, which for a moment joins q0 to qb0
    through x0. q0 fell from 0.99 to 0.5 V and the first flop toggled
    wrongly, so one frame half was 30.4 periods (ratio_error -1.0). In the
    committed placement with h4 one frame half was a period too long (+1.0),
    and N=3 at ss_cold gave 3.2e-03.
  - A half keeper on q0, two 2 um PMOS gated by qb0 and y0, mended the dip
    in a patched netlist. Drawn, it lengthened y0 from 23 to 27 fF, the
    decode of state 30 reached the arming latch 150 ps before it closed,
    and N=63 gave no second frame edge at ss_cold and ss_hot.

  None of this is in the divider. Every figure is from the divider bench
  (``signoff sim signoff/budiv.toml divider --corner C --samples 0 --at
  ratio=R``), on the extracted layout unless a line says otherwise. The
  bit-0 compare needs a static copy of q0, or gates that break before they
  make, before h4 can go in.

First flop lifted on the schematic at ss_cold
  The schematic alone gives no second frame edge at ss_cold at N=5, 6, 9,
  10 and 63, while N=2, 3 and 4 count (divider bench, schematic). While clk
  is low x floats low, and the two 3 um stage-two PMOS that it gates lift
  it to 0.47 V as b and y rise, so y0 reaches only 0.75 V and q0 stops at
  0.4 V. The extracted netlist puts 6 fF of wiring on x, which hides it.

  - A 0.6 um NMOS on x gated by y holds x low while y is high. On the
    schematic at ss_cold it counts every ratio below (with h4, divider
    bench, schematic).
  - Drawn, it slows y0, and N=3 at ss_cold counts 1.25e-02 periods off
    (9.0e-03 at ss_hot), against -5.08e-05 without it. At 0.3 um the
    schematic still counts N=9 at ss_cold (-3.85e-05, 50.98%), but the
    drawing gives 2.47e-02 at N=3. It is not in the divider either.

  ==  ==========  ========
  N   error       duty (%)
  ==  ==========  ========
  2   -1.0e-06    54.06
  3   -4.0e-05    54.98
  4   6.5e-06     52.07
  5   -2.2e-05    51.29
  6   5.5e-06     51.40
  9   -3.7e-05    52.92
  10  -5.0e-06    50.85
  63  -4.0e-05    50.24
  ==  ==========  ========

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
  45 um, and the least margin was then 56.9 degrees (loops bench, CI run).
  The two-stage balancer that replaced it keeps at least 92.6 degrees.

Keep current that can neither settle nor match
  With 1 uA of keep current the up mirror still sourced 274 nA 8 ns after
  an up pulse, while its gate settled back through the keep current (tt,
  0.5 V, a scratch transient of the pump). For the tail to settle before
  the idle window the keep current must be above about 1 uA, and for the
  cancel sink's mismatch to stay under 20 nA below about 0.1 uA. The pump
  now runs both currents all the time and steers them. A PMOS pair sends
  the up current to vctrl while up is high and to vss otherwise, and NMOS
  steering does the same for the sink, so no keep current reaches vctrl.
  The idle current is now 0.01 to 0.2 nA at every corner but ff_hot, where
  junction and off-state leakage gives -6.6 nA (cp bench, schematic).

Static reference leg
  The gate-switched reference leg overshot to 15.4 uA against 12 uA at
  each pulse (scratch transient, tt). The reference is now static, and the
  up switch steers the output instead of switching the reference leg.

Balancer gain (second attempt)
  Without the diode on vbal the balancer reached 45 to 57 dB, but x became
  a second low-frequency pole and the margin fell to 1 to 45 degrees. The
  trim moved to a PMOS on the up output, an inverting second stage that
  takes Miller compensation. With 0.94 pF and 10 kOhm the margin was -43
  to 61 degrees, from a right-half-plane zero near 7 MHz and a trim device
  nearly cut off at ff_hot. It now has 2 pF with 52 kOhm, and the fixed
  share of the up current is about 75%, so the trim always conducts.

Gain collapse at 0.3 V at the hot corners
  DC gain was 31.9 dB at ss_hot and 36.6 dB at ff_hot at 0.3 V, because the
  6 um by 8 um sinks entered triode at 0.28 V and the gain from vbal to x
  fell to 5 dB (loops bench). Every NMOS on ib_cp now has four times the
  W/L, and the least gain is 45.8 dB (ss_hot, band 1, 0.75 V).

Band current not doubling
  The band switch on the bias diode gave a ratio of 1.874, because the
  diode's gate voltage moved between bands. Every current-setting sink now
  has a twin on its own band-switched bias, and the ratio is 1.994 (12.09
  and 24.11 uA at tt).

Channel charge of the long sinks
  The sink's source node fell to vss between pulses, so the channel charge
  of the long sinks came out of vctrl at each pulse, -80 fC at 0.75 V
  (scratch transient, tt). The dn steering keeps that node up, and the
  charge is -5 fC there.

Net charge with aligned edges (open)
  With up and dn aligned, the pump still delivers +13 to +28 fC at 0.3 V
  and about 0 fC at 0.75 V (cp bench, ``qnet_fc``, every corner). The
  steered nodes idle near 0.55 to 0.7 V and share their charge with vctrl
  when a pulse starts. In lock this is about 1.7 ns of static phase offset
  at 0.3 V and a spike on C2 each cycle. A dump node held at vctrl's level
  by a buffer would remove it, and has not been tried.

Slow start after enable
  With the pump's bias shut off while en was low, the up current came within
  2% of its settled value only 994 to 1223 ns after en rose, and overshot by
  up to 7% near 1 us in band 1. The down current took 249 to 790 ns (a start
  transient at tt, schematic). The long gates on ib_cp charged from vss on
  10 uA, and the balancer then slewed x and vbal through its 2 pF Miller
  capacitor on about 1 uA, so presetting vbal alone could not help. In the
  lock bench the up current ran about 30% low through the first cycles, and
  N=12 settled in 41 cycles at ss_cold and ff_hot. The bias block now keeps
  the ib_cp leg and the pump biased while en is low, and switches off only
  ib_vco. The new cpstart bench gives 0.2 to 35 ns from en (its band 0
  figures are a glitch of about 3% when the VCO's switch turns on), against
  no value on the old netlist, whose currents still drift 1 us after en.
  The lock bench then gives 39 cycles at ss_cold (lock bench, schematic,
  with the new divider and VCO floor). The cost is about 121 uA in band 0
  and 173 uA in band 1 at tt while en is low, against 40 uA before, where
  the plan's bias block draws nothing. A preset that starts the pump at its
  operating point without bias while disabled has not been tried.

Planted fault without an operating point
  With the balancer's NMOS pair crossed (the planted fault of the sign-off
  configuration), the cp bench found no operating point at ss_cold in band 0
  once the pump stayed biased while en is low. Its second sweep failed in
  ngspice's pseudo-transient fallback with "timestep too small", so the row
  read no value there and the fault was not counted as caught (CI run). The
  bench now sets that fallback to 10 ns steps instead of 100 ns. The faulted
  pump then gives 4.99 to 133.5% at every corner, and the sound pump gives
  the same figures at all ten runs as before (cp bench, schematic).

VCO switch in the bias block
  A 2 um PMOS in series between the VCO's output mirror and ib_vco, which
  sits near 0.45 V, dropped 231 mV at ss_cold for lack of gate drive, and the
  low band's top read 419.95 MHz against the 420 MHz margin (vco bench,
  schematic). A switch on the supply side dropped 11 mV but gave 410.0 MHz.
  Two 4 um fingers give 420.44 MHz.

Pump current of 16 uA
  The plan's loop table moved the low band's pump from 12 to 16 uA and the
  high band's from 24 to 32 uA. Scaling the sinks, the up reference, the
  mirror, the trim, the switches and the dump devices by 4/3 gave 17.39 uA
  at tt in band 0 (cp bench, schematic), because the sinks sit at a higher
  drain voltage than the bias diode and give about 1.45 times their width
  ratio rather than a fixed share of it. The sinks are now 26.7 um and the
  up references 19 um, which give 16.00 and 31.91 uA at tt (ratio 1.994),
  and every pump row still holds at the five corners (cp, loops and cpstart
  benches, schematic). The net charge with aligned edges is now 16.8 to
  34.9 fC at 0.3 V, against 13 to 28 fC at 12 uA, likely from the larger
  steered nodes.

Band ratio at ff_hot
  We reran the pump rows at the five corners in both bands after the move
  to 16 uA. Every row held, but at ff_hot the high band gave only 1.93
  times the low band's current, 31.72 against 16.44 uA at 0.5 V (cp bench,
  schematic, ``signoff sim signoff/budiv.toml cp --corner ff_hot
  --schematic --samples 0 --at band=0``, and ``band=1``). With band low the
  twin sinks' gates sit at vss, and a 26.7 um by 8 um twin still leaked
  0.56 uA into sd at ff_hot, against 15 nA at tt (scratch operating point
  of the pump). A switch in each twin's drain stopped it, but its gate and
  junctions on sd raised the net charge with aligned edges in the high
  band from 34.1 to 40.8 fC at ff_hot (cp bench). Each twin's source now
  goes to vss through a 10.6 um switch on band, and each main sink has an
  equal switch held on, so that both see the same drop. The sinks grew
  from 26.7 to 27 um to make up for it. The high band's down current is
  now 1.987 (ss_cold) to 1.998 (ff_cold) times the low band's, 16.03 and
  32.00 uA at tt, with the net charge back at 17.0 to 35.9 fC (cp bench,
  schematic, ``signoff sim signoff/budiv.toml cp --corner C --schematic
  --samples 0 --at band=B`` at the five corners in both bands).

  With this pump every row of the cp, cpstart and loops benches holds at
  the five corners in both bands, and at 0.3 and 0.75 V for the loops rows
  (schematic, ``signoff sim signoff/budiv.toml BENCH --corner C --schematic
  --samples 0 --at band=B``, with ``--at vctrl=V`` for loops). The worst
  figures are below. The rows over 20 mismatch samples ran at tt with
  ``--samples 20`` in place of ``--samples 0``.

  ====================  ==========  ===================================
  row                   limit       worst figure
  ====================  ==========  ===================================
  cp_mismatch           5 %         0.127 % (ff_cold, band 0)
  idle_current          20 nA       -6.43 nA (ff_hot, both bands)
  pump_start            200 ns      30.9 ns (ff_hot, band 0)
  amplifier_stability   45 deg      100.1 deg (ff_hot, band 0, 0.3 V)
  balancer_gain         40 dB       45.9 dB (ss_hot, band 1, 0.75 V)
  cp_mismatch_samples   5 %         1.64 % (tt, band 0, sample 12)
  idle_current_samples  20 nA       0.083 nA (tt, band 1, sample 1)
  ====================  ==========  ===================================

  The planted crossed pair of the balancer still applies to the pump and
  gives 130.2% mismatch at tt in band 0 (cp bench, schematic, on a copy
  of the tree with the fault applied).

Pump current over the corners (open)
  At 0.5 V the low band's down current is 14.39 uA at ss_hot and 17.95 uA
  at ff_cold, against 16.03 uA at tt (cp bench, schematic, the runs above),
  from two causes. The bias block's ib_cp is 10.04 uA at ss_cold and
  11.52 uA at ff_cold (10.76 uA at tt), because its PMOS output sits at a
  larger drain voltage than its diode, and the supply moves that (scratch
  operating point of the bias block and the pump, output at 0.5 V,
  schematic). And the kit's model gives more current per micron in a wider
  finger at the same bias (0.27 uA/um at 2 um, 0.42 at 12 um, 0.61 at
  40 um, 8 um long, gate and drain at 0.3 V, tt, scratch run), so the
  single-finger sinks do not mirror the 12 um diode fingers by their width
  ratio, and the pump current moves with the corner, 1.41 to 1.56 times
  ib_cp (same scratch run). At tt the 27 um sinks give 1.32 times their
  width ratio against the diode's 24 um, and 1.27 times with the drain at
  the diode's voltage (scratch run), so the finger width, more than the
  drain voltage, sets the excess. In a scratch run three 12 um fingers
  against the two diode fingers held that ratio within 1.556 to 1.587 over
  the five corners.
  Building every device on ib_cp from one finger width, and a cascode on
  the bias block's pump output, should hold the current within a few
  percent. Neither has been tried.

Filter
------

C2 plate of 75 fF (first attempt)
  Each unit first had a 75 fF C2 plate, from 0.1 pF less a share of the
  50 fF that the pump's output, the VCO's input and the wiring add. An .ac
  run of budiv_lf alone, with 40 fF on vctrl for the pump and the VCO, found
  279 fF on vctrl with two units in use instead of 0.2 pF (tt, schematic),
  because each rppd adds about 10 fF at its vctrl end and each idle unit
  about 4 fF through its C2 plate and the switch. The pole fell to 29 MHz.
  A 35 fF plate gave 0.2 pF with two units, but only 326 fF with six and a
  pole at 73 MHz, since the constant part of vctrl's load does not grow
  with the unit count. The plates are now 62 fF, which keeps the pole
  within 32 to 49 MHz over two to six units at tt and 28 to 42 MHz at
  ss_cold.

Idle units on vctrl (open)
  An idle unit still loads vctrl through its 40 kOhm, with about 80 fF
  behind it (86 fF at ss_cold): the Metal5 bottom plates of its C1, which
  we estimate at 60 fF from the kit's Metal5 capacitance, the wiring at vz
  and the resistor's own capacitance. With two units in use the four idle
  ones add about 0.32 pF behind 10 kOhm, so the impedance's phase peaks at
  -19.7 degrees at 2.5 MHz, against -12 degrees at 4.2 MHz for ideal
  elements of 20 kOhm, 18 pF and 0.2 pF (.ac of budiv_lf, tt, schematic;
  -19.5 degrees at ss_cold). A pump pulse's charge still reaches C1
  through about the same resistance, so we expect the sampled loop to see
  little of it and the ripple to see more. The model carries the branch. The plates must lie over the
  substrate, and a switch in series with R is ruled out at the control
  voltage, so no change to the unit removes it.

Unit count from the band alone
  The plan's first table switched units with the ratio to hold Kvco/N
  near its window as Kvco fell with N. With the exponential VCO Kvco/N is
  nearly the same at every ratio of a band, so the control logic now sets
  the count from the band alone. We first took four units in the low band,
  where the model gave at least 60.9 degrees, but N=12 then settled in 41
  and 44 cycles at ss_cold and 42 and 45 at ss_hot from above and below,
  against 40 (lock bench, extracted divider, ``signoff sim
  signoff/budiv.toml lock --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
  --samples 0 --at ratio=12 --at band=0 --at start=1,-1``, stopped after
  the slow corners), as four units halve R and the crossover against the
  two that N=12 had before. Three
  units keep at least 57.8 degrees and \|L(-1)\| at most 0.38 over N=10 to 16
  at every corner (model, on each corner's filter, pump and VCO curve from
  the model bench's runs at N=12), so the low band uses three and the high
  band six. The loop keeps at least 55 degrees and \|L(-1)\| at most 0.5 at
  N=12 with three units for Kvco from 0.33 to 1.25 GHz/V, and at N=32 with
  six units from 0.82 to 3.30 GHz/V, at every corner; the Kvco rows take
  these windows.

Start below at the slow corners (open)
  With three units in the low band N=12 settles from 60 mV above in 40
  cycles at ss_hot and 39 at ss_cold, but from 60 mV below in 42 and 41,
  against 40 (lock bench, extracted divider, CI run named in the README).
  Four units gave 45 and 44 from below (first attempt), three units 42 and
  41 (second attempt). Kvco at N=12 is now about 1 GHz/V, so the start is
  a step of about 60 MHz, against 36 to 48 MHz with the previous VCO. Two
  units would raise the
  crossover but leave the model at about 50 degrees with this Kvco. A
  third attempt has not been made; a larger C1 per unit with the same R,
  or a start state nearer the lock point, are the next candidates.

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

Converter with a threshold-referenced full scale (fourth attempt)
  The first cut's reference, vdd - Vsg less 10 uA across about 40 kOhm,
  falls to near 0 V at ss_cold, so its pair is fully steered there. The
  new converter takes its full-scale current from two stacked diodes, a
  follower and rppd, splits the control into two rppd-degenerated NMOS
  pairs centred on a rppd divider of vdd, adds a steeper pair for the high
  band, and builds every mirror of equal fingers. It meets every locked
  vco row at tt, ss_hot, ss_cold and ff_hot but the low-band bottom at
  ff_hot (256 MHz against 250), and the low band's Kvco window at all four
  (0.51 to 0.85 GHz/V). The high band misses its window (2.03 GHz/V at tt,
  2.48 at ff_hot and 0.43 at ss_hot at 800 MHz), its 840 MHz margin at the
  slow corners (818 and 808 MHz), and duty reaches 60.3% at ff_hot (vco
  bench, schematic, ``signoff sim signoff/budiv.toml vco --corner C
  --schematic --samples 0 --at band=B``). It replaces the first cut,
  because it closes the slow corners' band rows and the low band's Kvco.

Ring not current-limited at ss_cold
  Characterisation decks with an ideal current on the starving diode, kept
  outside the project, showed that for the same starving current a ring
  with 2 um by 1 um switches runs at 0.70 to 0.73 of its typical speed at
  ss_cold at every current, 0.84 to 0.93 at ss_hot and 1.16 to 1.27 at
  ff_hot. A mirrored 100 uA reaches only 62% of its current in the
  starving NMOS at ss_cold, whose drain stays under 0.1 V because the
  switch limits. df/dI at 800 MHz is 5.1 MHz/uA at ss_cold against 11.7 at
  ff_hot, so with the rppd corner on top Kvco spans about 2.8 times, wider
  than the high band's window of 2.3. Wider switches only moved that ratio
  to 1.95 to 2.66, at 1.6 to 2.5 times the current, and wider or longer
  starving devices made it worse. A five-stage single-ended ring in this
  kit does not stay current-limited near 1 GHz at 1.08 V and -40 C, which
  is the assumption behind the plan's high-band window.

Mirror ratios moving with the corner
  An 8 um to 4.8 um mirror gave 0.47 to 0.53 of its input instead of 0.6
  over the corners. Mirrors of equal fingers fixed it.

Later start
  The new converter's reference settles about 40 ns after en, so the ring
  starts 45 to 55 ns after en where the first cut started in about 25 ns.
  The vco bench and the lock bench's search now wait for it.

Low band's bottom at ff_hot (fifth attempt)
  The low band's bottom at 0.3 V was 256.0 MHz at ff_hot against at most
  250 (CI run). At 0.3 V the pairs are nearly off and the floor current
  sets the frequency, and that floor was a fixed mirror of ib_vco, 2.91 uA
  at tt and 3.22 uA at ff_hot, while the ring runs quickest on the same
  current at the fast and hot corners. The floor now mirrors the
  threshold-referenced current, which is 6.14 uA at tt, 5.34 uA at ff_hot
  and 6.57 uA at ss_cold (operating point, schematic), so it falls at the
  fast and hot corners and rises where the ring is slow. The low band's
  bottom is now 227.9 MHz at ff_hot, 237.2 at ff_cold, 210.3 at tt and
  150.9 at ss_cold, and the high band's top 835.3 MHz at ss_cold and 811.0
  at ss_hot (vco bench, schematic, ``signoff sim`` on a copy of the
  configuration with the changed VCO, every corner and both bands). Every
  locked vco row now holds at every corner. The high band's 840 MHz margin
  is still missed at the slow corners.

Duty at the clk pin (sixth attempt)
  The clk pin's duty at 0.75 V was 50.8 to 56.3% over the locked corners
  and the crossings, above 55% at ff_hot, ff_lowv_hot and ff_wcs (vco
  bench, schematic). Two errors add up at the fast corners. The ring's
  nodes stay high longer than low, because the starving PMOS pulls up
  faster than the starving NMOS pulls down (r5 rises in 156 ps and falls
  in 253 ps at ff_hot, against 239 and 269 ps at ss_cold). The buffer's
  first gate then switches below the middle of r5's slow edges, which adds
  1.6 points at ff_hot and takes 0.4 off at ss_cold (characterisation
  decks with the bench's loads, kept outside the project).

  - Resizing that gate only moved the spread between corners. Its error is
    a fixed time, which weighs twice as much in the high band, so a 1.3 um
    by 0.7 um gate gave 44.7 to 52.1% and an extra inversion 44.3 to
    50.3%.
  - A weaker PMOS starving mirror or wider NMOS switches cost the high
    band's top at ss_cold before they moved the duty much (754 MHz with a
    4 um starving diode).
  - An NMOS pair comparing r4 with r5 gave 44.8 to 47.1%. One crossing of
    r4 and r5 lies near 0.5 V, where the pair barely conducts, and its
    output fell 188 ps after that crossing against 73 ps after the other.
  - Weak cross-coupled inverters between two gates on r4 and r5 pulled the
    ring into another mode at twice its frequency.

  The clock is now taken from a comparator of r4 and r5, the last stage's
  input and output. Their crossings split the period evenly whatever the
  ring's rise and fall times, and they set the clock's edges. An NMOS and a
  PMOS pair drive the same output, each with a mirror load and a tail from
  the starving bias at half a stage's current, so both crossings are sensed
  alike and the comparator's delay scales with the period. Its 0.35 um
  inputs load r4 and r5 lightly. A 1 um by 0.7 um inverter after it offsets
  the pin buffer, which lengthens the high phase by about a point in the
  high band. The gate with en and the 3 um by 1.5 um driver on clk_vco are
  unchanged.

  The comparator loads the ring less than the old gate at low current, so
  the low band's bottom at 0.3 V rose to 241.8 MHz at ff_cold against the
  238 MHz margin (deck). The floor is now 0.46 of the threshold-referenced
  current instead of 0.5, by fingers of 1.85 um against pv's 2 um.

  Figures on the vco bench, schematic, ``signoff sim signoff/budiv.toml
  vco --corner C --schematic --samples 0 --at band=B``, and the same on
  signoff/crossings.toml for the crossings:

  ============  ====  ========  ========  ========  ============  ========
  Corner        Band  0.3 V     0.75 V    Duty      Kvco          VCO
                      (MHz)     (MHz)     (%)       (GHz/V)       (uW)
  ============  ====  ========  ========  ========  ============  ========
  tt            0     208.2     566.0     50.7      0.81          146.3
  tt            1     261.0     1155.5    50.9      2.30          293.0
  ss_hot        0     193.9     467.8     50.6      0.71          115.5
  ss_hot        1     286.1     871.4     50.9      0.79          244.4
  ss_cold       0     144.9     443.3     50.1      0.82          125.0
  ss_cold       1     150.7     855.5     50.5      0.82          265.9
  ff_cold       0     233.4     635.5     50.5      0.64          186.2
  ff_cold       1     258.6     1412.9    50.5      3.20          357.9
  ff_hot        0     226.3     581.5     49.7      0.68          187.1
  ff_hot        1     309.9     1299.8    50.5      2.60          358.6
  ff_lowv_hot   0     257.6     663.9     50.4      0.74          123.4
  ff_lowv_hot   1     447.6     1264.2    50.3      2.44          238.8
  ss_bcs        0     175.9     523.1     50.4      1.06          130.7
  ss_bcs        1     181.4     968.5     50.7      1.57          268.8
  ff_wcs        0     191.2     495.4     49.8      0.80          182.0
  ff_wcs        1     260.8     1124.4    50.5      2.14          356.4
  ============  ====  ========  ========  ========  ============  ========

  The startup bench gives 76.1 ns at ss_cold in band 1 against at most 200.
  Kvco is taken at 300 MHz in band 0 and at 800 MHz in band 1, and power at
  that point. Every locked vco row, the 238, 420, 380 and 840 MHz margins
  and the low band's Kvco window hold at every locked corner. The duty was
  56.2% at ff_hot and 54.3% at tt in the low band before, and the VCO takes
  about 20 uW more at 300 MHz at ff_hot (187.1 against 167.5 uW). The
  high band's Kvco is still outside its window, 2.30 GHz/V at tt against
  2.24 before and 3.20 at ff_cold.

Band bottoms at ff_lowv_hot (seventh attempt)
  At ff, 1.08 V and 125 C the bottoms at 0.3 V were 261.1 and 445.5 MHz
  against at most 250 and 400 (vco bench on signoff/crossings.toml,
  schematic). The pair centres follow vdd down while the fast ring does not
  slow, and the step pair's centre at 0.32 vdd is 0.35 V there, so in band
  1 it is already half on at 0.3 V.

  - A floor of 0.425 of the threshold-referenced current gave 245.1 MHz in
    band 0 (deck) but raised Kvco at 300 MHz at tt to 0.869 GHz/V against
    0.85 (vco bench), because 300 MHz then sits higher on pair A's slope.
  - The step pair at 0.37 vdd gave 373.8 MHz in band 1 (deck) and kept the
    slow corners' tops (855.5 MHz at ss_cold), but raised Kvco at 800 MHz
    at tt from 2.24 to 2.53 GHz/V and to 3.65 at ff_cold (vco bench),
    because the step then turns on nearer the lock point.

  Neither was kept. The bottoms are now 257.6 and 447.6 MHz (vco bench,
  schematic), so both rows stay open. A mend would have to hold the pair
  centres up at ff and 1.08 V, while the slow corners' tops at 1.08 V rely
  on them dropping.

Low band's Kvco at ss_bcs (open)
  Kvco at 300 MHz is 1.06 GHz/V, 1.03 before, at ss with res and cap at bcs against
  the window's 0.85 (vco bench on signoff/crossings.toml, schematic). The
  converter's slope falls as rppd rises, which holds the loop gain over the
  locked corners, where ss comes with wcs passives. At ss with bcs
  passives both move the same way. No change was tried.

Straight curve against the ring's spread (eighth attempt)
  We took the step pair out and built the converter from four PMOS and
  five NMOS pairs on taps that follow vdd, so that the curve would be
  straight. In band 1 it ran 490 MHz at 0.3 V and 1285 MHz at 0.75 V at
  tt, and Kvco at 0.5 V still spread from 1.18 (ss_cold) to 2.36 GHz/V
  (ff_cold), with 2072 to 2165 MHz at full control at the fast corners
  (scratch decks of the converter and ring at each corner, schematic).
  A straight curve cannot give both 5% range margins and a narrow Kvco
  while the ring's frequency at a fixed current spreads 1.7 to 1 over the
  corners. Not kept.

Ring's spread at a fixed current
  With an ideal current into vbn the ring with 2 um by 1 um switches ran
  at 0.72 (ss_cold) to 1.23 (ff_hot) of its typical speed at every
  current, 1.68 to 1.86 to 1 from 3 to 60 uA. Wider switches on the same
  4 um starving devices cut that to 1.44 to 1.59 (4 um by 2 um), 1.33 to
  1.46 (6 um by 3 um) and 1.27 to 1.38 (8 um by 4 um), at more current for
  the same frequency. Wider starving devices with 4 um by 2 um switches
  gave 1.60 to 1.67, as their source nodes share more charge with each
  output (scratch ring decks, schematic, 8 to 60 uA). We took 6 um by 3 um,
  where 800 MHz at tt needs 47 uA of starving current against 17 uA.

Exponential converter on the old ring (ninth attempt)
  The loop's gain follows Kvco/N. With f = f0 exp(v/V0) Kvco is f/V0, so
  Kvco/N is 25 MHz/V0 at every ratio of a band and at every corner, and
  the loop model then holds at least 56 degrees with fixed counts of
  units per band for Kvco/N from about 30 to 100 MHz/V. We fitted the tail counts of ten pairs at tt so that the
  ring's frequency rose e-fold every 0.29 V. The model kept at least 56.8
  degrees everywhere, but with the ring's spread and 1.39 to 1 from the
  converter's own mirrors the high band gave 760 MHz at 0.75 V at ss_cold
  and 418 MHz at 0.3 V at ff_hot (converter DC sweeps with the ring's
  measured frequency at each current, schematic). A steeper curve, 0.32 V,
  met the range but gave 3.59 GHz/V at 800 MHz at ss_cold and 51.3
  degrees there. Taps hung from vdd by a fixed drop made ff_hot's bottom
  worse. Not kept.

Exponential converter on a current-limited ring (tenth attempt, kept)
  On the ring with 6 um by 3 um switches we fitted the tails so that the
  current, not the frequency, rises e-fold every 0.26 V at tt. The ring's
  flattening then lowers Kvco at the slow corner's high lock points by
  about as much as the taps, a fixed fraction of vdd, steepen it there.
  The floor moved into na, so the low band is a fixed 10/24 of the high
  band's current and keeps the same shape, and a 1.25 uA floor straight
  into vbn holds the low band's bottom above 100 MHz at ss_cold. On the
  vco bench Kvco at 300 MHz spans 0.84 to 1.09 GHz/V (1.29 to 1) and at
  800 MHz 1.95 to 2.25 GHz/V (1.16 to 1), and every range margin holds
  (vco bench, schematic, ``signoff sim signoff/budiv.toml vco --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --samples 0 --at
  band=0,1``). With six units the model bench gives at least 60.5 degrees
  at N=32 and at least 58.3 degrees over N=16 to 32 at every corner (model
  bench, schematic blocks, extracted divider, ``signoff sim
  signoff/budiv.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
  --samples 0 --at ratio=32 --at band=1``). At N=32 at tt the loop settles
  in 34 cycles from above and 37 from below, and the macro draws 1.528 mW
  (lock bench, extracted divider). The VCO draws 653 uW at
  800 MHz at tt (vco bench), most of it in the wider ring and its bias.
  At the ff_lowv_hot crossing (ff, 1.08 V, 125 C, bcs passives) it fails
  vco_high_band_bottom, with the high band at 432.1 MHz at 0.3 V against
  at most 400 MHz, while the low band and the high band's top meet their
  rows (vco bench, schematic, ``signoff sim signoff/crossings.toml vco
  --corner ff_lowv_hot --schematic --samples 0 --at band=B``). Its other
  crossings have not been run.

  Between 0.3 and 0.75 V the bands are now wider than before, 107 to 526
  MHz in the low band at ss_cold against 145 to 443 MHz, because an
  exponential curve spans more between the same control voltages. The plan
  asked for narrower ranges to bring Kvco down. Here Kvco at the lock
  points is held by the curve's shape instead, and the wider top costs the
  VCO ceiling row (see its item in signoff/pending).

High band bottom at ff_lowv_hot (open)
  At ff, 1.08 V and 125 C with bcs passives the high band runs at
  432.1 MHz with control at 0.3 V, against at most 400 MHz, while the low
  band (230.3 to 897.5 MHz) and the high band's top (1466.4 MHz) meet
  their rows (vco bench, schematic, ``signoff sim signoff/crossings.toml
  vco --corner ff_lowv_hot --schematic --samples 0 --at band=B``). At
  ff_hot, 1.2 V, the same bottom is 365.8 MHz. We expect the cause to be
  the taps. They are fractions of vdd, so at 1.08 V they sit 10% lower and
  0.3 V of control passes more of them, which is meant to make up for a
  slower ring at low supply. Fast devices at 125 C do not slow as much, so
  the bottom rises. No run has yet split the taps' share from the ring's,
  and no fix has been tried.

Converter start after en
  In the first cut of the tenth attempt the vco bench read the high band's
  top at ss_cold at 831 MHz, against 931 MHz from a 300 ns run. The PMOS
  tail line ptl slewed down from vdd on 5 uA for about 60 ns, and ib_vco
  charged 2.2 pF of 1 um by 2 um tail gates on its 10 uA. Tail fingers of
  0.5 um by 1 um, 10 uA into ptl and a tap ladder that stays on while en
  is low brought the run at 110 ns within 0.2% of the settled one (scratch
  transient, ss_cold, 0.75 V).

Floating ladder node at ff_hot
  When the tap ladder was made to stay on, its old switch node kept only
  its wire load, and the vco bench's operating point failed at ff_hot in
  band 1 with a singular matrix on that node (vco bench, schematic). The
  node and its load were removed with the switch.

Noise check of the converter
  The model bench checks that named rppd devices make noise in the VCO's
  .noise summary, to catch the kit trap where a device reads zero. It
  named the old converter's degeneration and reference resistors, so it
  failed on the new VCO. It now names the tap ladder's end resistors.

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

Lock from enable at the slow corners
  N=32 in the high band from enable with vctrl at its 0.432 V preset, at
  ss_hot, gave one frame period and then no frame edge at all (enable
  bench, schematic, first-cut divider). The VCO passed about 690 MHz
  150 ns after enable, the first-cut divider stopped counting there, the
  detector saw only reference edges, and the pump ran vctrl to 1.08 V and
  the VCO to its 900 MHz ceiling. This is the runaway of the design
  review's case 3. At ss_cold the same run gave one frame edge 97 ns
  after enable and none after it, and the VCO ran to its 874 MHz ceiling
  (preset 0.434 V). Both need a divider whose maximum lies above the VCO's
  ceiling at every corner.

  With the ninth divider and the pump that starts biased, the same run
  settles in 2.02 us at ss_hot (peak 899.7 MHz). At ss_cold it still did
  not settle within 90 reference cycles. The VCO started near 874 MHz,
  above its 846 MHz top at 0.75 V, and frame ran at a period of 38.9 ns
  against 40 ns, so the divider divided by about 34 at that input (enable
  bench, schematic). N=32 at the VCO's ceiling at ss_cold is beyond the
  divider's maximum there, which the divmax bench also finds at N=13.

  On the drawn divider's extracted netlist the same run settles at both
  slow corners, in 1.74 us at ss_cold (preset 0.434 V, peak 886.3 MHz) and
  1.66 us at ss_hot (preset 0.432 V, peak 900.0 MHz), and with the VCO's
  clock comparator in 1.62 us (peak 897.4 MHz) and 1.50 us (peak
  910.4 MHz) (enable bench, extracted divider, ``signoff sim
  signoff/budiv.toml enable --corner C --at ratio=32 --at band=1``). The VCO's start near its ceiling no
  longer stalls the count, though the ceiling bench still finds the
  divider short of 1.05 times that ceiling at both corners.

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

Settling at ss_cold and ff_hot on the new blocks
  With the new pump, filter and VCO, N=12 settles in 32 cycles at tt, 40 at
  ss_hot and 24 at ff_cold, but in 41 at ss_cold and at ff_hot, one cycle
  over the row (CI run, schematic). The two-stage balancer takes about 1 us
  from enable to settle, while the closed loop starts 40 ns after enable,
  so the up current runs about 30% low through the first cycles (the lock
  bench's pump run read 8.4 against 12.2 uA at tt when it measured 200 ns
  after enable). A balancer preset near its operating point while en is
  low, or a faster balancer, is the next fix to try. The lock bench now
  reads the pump 1 us after enable and gives 12.17 and 12.04 uA at tt, but
  still 13.52 against 11.71 uA at ss_cold, where the cp bench, which waits
  990 ns with the detectors in reset, finds them within 0.04%. The cause
  is not yet checked.

Kvco at the high band's lock point
  At N=32 at tt the lock bench's parabola through 20 mV steps gives
  4.86 GHz/V, while the vco bench gives 2.03 GHz/V at 800 MHz. The high
  band's step pair makes the curve steep and curved near its lock point, so
  the two figures depend on their step sizes. Both are far above the
  window, and the loop still settles in 33 cycles there.

Planted balancer fault not caught
  In the CI run the planted fault (the balancer's NMOS pair crossed) gave
  107 to 133% mismatch at most corners, but at ss_cold in band 1 the faulty
  pump had no operating point ngspice could find, the run gave no value,
  and signoff counts a run with no value as no catch. The cp bench now
  carries a 1 TOhm shunt on every node, as the lock and startup benches do.
  The faulty pump then converges there (4.99%), and the clean pump's
  figures at ss_cold in band 1 are unchanged (mismatch 0.106%, idle current
  0.041 against 0.042 nA).

Loop model
----------

VCO curve with the divider running
  The first curve run carried the extracted divider as the VCO's load, as
  the lock bench's search does. It held the divider in reset after the
  first level, yet 16 levels from 0.2 to 0.9 V took 627 s at tt, N=12, more
  than the whole budget of the block runs (model bench's VCO run by hand,
  tt, schematic VCO). The curve run now loads the VCO with the clk pin
  buffer and a capacitor for the divider's clock input, read by an .ac run
  of the divider held in reset, 12.0 and 11.5 fF with the clock at vss and
  vdd. That run takes 30 to 54 s, and its curve lies within 0.02% of the
  run with the divider at 0.5 and 0.9 V (320.89 against 320.89 MHz, 654.08
  against 654.13 MHz). A separate start run of 110 to 120 ns keeps the
  running divider for the VCO's first edge and the first frame edge.

Divider input read at half the supply
  Read with its clock input at half the supply, the divider in reset gave
  78, 52 and 36 fF at 100, 200 and 300 MHz, since its first gates sit at
  their switching point there with gain. The clock sits at a rail except
  during its edges, so the input is now read at both rails.

False VCO edge at enable
  The VCO's output leaves its held level with a rising crossing at enable
  itself, 0.18 ns after en, while the ring's first fall comes at 35.3 ns
  (start run, tt, N=12). Counted from that edge the start delay read 0.18 ns.
  The ring's edges now count from its first fall, which gives 37.47 ns and
  the first frame edge 5.18 periods later.

Unused units' leakage
  The first fit of the switched unit, on and off together, left 89.5% error
  (filter run, tt, with a copy of the unit filter outside the repository
  before it was merged). Below 10 kHz an unused unit's bottom plate is held
  by its switch's off-state leakage, about 0.8 GOhm, not by its plate
  capacitance. The unit model now carries the off resistance of each
  switch, and on and off fit within 0.5% from 1 kHz to 3 GHz.

Floor of the VCO curve
  Below the knee the ring runs on its floor current, and 0.25 V read 205.1
  against 205.6 MHz at 0.2 V. The model's curve is taken flat where a point
  lies under the one before it, so its lock-point search stays one to one.

Converter noise above its bandwidth
  The converter's noise referred to vctrl by .noise rises above the
  converter's bandwidth, where its gain to the starving bias falls from
  0.205 to 0.017 at 1 GHz and none of that noise reaches the ring. Used as
  it stands it gave 20.8 ps of random period jitter at N=12 at tt. The noise
  at the starving bias is now referred to vctrl by the low-frequency gain,
  which gives 13.0 ps.

Run time
--------

Startup bench options
  The startup bench ran 400 ns at reltol=1e-4 on Sparse and took about
  330 s a run in the CI run, 55 core-minutes over its ten runs. It now runs
  260 ns, which still shows a start that misses the 200 ns row, at
  reltol=1e-3 on KLU. At tt in the high band start_ns moved from 89.432 ns
  (CI run) to 89.465 ns and the run took 148 s. A maximum step of 50 ps took
  108 s but moved start_ns by 0.33 ns, so the step stays at 20 ps.

VCO bench options
  The same options on the vco bench left every figure within 0.1% at tt in
  both bands (f_top_mhz 1101.25 against 1101.1, kvco_800_ghz_v 2.034 against
  2.032, duty_pct 54.38 against 54.36) but saved no time (244 and 268 s
  against about 233 s in the CI run), because its 10 ps step sets the pace.
  The bench keeps its options.

Pump bench wait
  The cp bench held its detectors in reset for 990 ns so that every
  balancer settled from an operating point that ngspice found only through
  its transient fallback. With the pump biased while en is low the
  operating point converges, and a wait of 270 ns gives the same figures as
  the 1 us run at tt in band 0 and at ss_cold in band 1 (reset_ps 557.3
  against 558.0 and 747.7 against 747.0, every other figure equal to four
  digits) in 120 s against 235 s (cp bench, schematic).

Divider bench options
  At reltol=1e-3 on KLU the divider bench gave the same figures as the
  tight run at tt, N=9 (ratio_error 4e-06, duty_pct 50.832%, reset_ps
  586.93 against 586.91) in 91 s against 104 s.

Divider bench step
  The divider bench capped its step at 5 ps. At 20 ps it gives the same
  ratio_error at ss_cold for N=9 and 63, duty 50.395 against 50.402% at
  N=9 and 50.068 against 50.068% at N=63, reset_ps 581.2 against 573.7
  and div_power_uw within 0.3%, in 45 s against 146 s at N=9 and 271 s
  against 655 s in the CI run at N=63 (divider bench, schematic).

Pump bench step
  A maximum step of 250 ps on the cp bench's transient halved its run time
  and gave the sound pump's figures unchanged, but with the balancer's pair
  crossed at ss_cold in band 0 the bench then lost its upt_on measure and
  read no value, so the planted fault was no longer caught. The bench keeps
  its step.

VCO bench step
  A maximum step of 20 ps instead of 10 ps on the vco bench took 258 s
  against 276 s at tt in the high band, with the two runs side by side,
  and moved f_top_mhz from 1142.0 to 1139.6 and duty_pct from 53.37 to
  53.45 (vco bench, schematic). Seven percent is not worth the shift, so
  the bench keeps its 10 ps step.

Control words tied to the rails
  The control logic only decodes the static ratio pins, so we tried taking
  its words from an operating point of the synthesised logic and tying the
  divider's match inputs to those rails in the lock bench's decks. The
  closed loop then ran about 1.46 times faster, with power_mw 0.3484 and
  first_edge_ns 50.877 as before, but settle_cycles read 31 against 30 at
  tt, N=12 (lock bench, schematic). Ideal rails also stand in for a block
  between the macro's blocks, which the benches do not allow, so the lock
  bench keeps the synthesised logic in the loop.

Closed loop length
  The lock bench ran its closed loop for 64 reference cycles, where the
  row's limit is 40 and the power is read over the last 16. Cut after 56
  cycles, two full runs give their own settle_cycles and power_mw again,
  31 and 0.3484 mW at tt (the run with tied words above) and 40 and
  0.2831 mW at ss_hot (lock bench, schematic, N=12), so the bench now runs
  56 cycles. A window that strays
  after 56 cycles would not be seen, as with any run length.

Trapezoidal integration in the lock bench
  With method=trap beside reltol=1e-3 on KLU the lock bench at N=32 at tt
  ran its searches in 1.5 and 1.6 minutes against 2.1 and 2.2, and its
  closed loop in 21 minutes against 29.5, both runs alone on the
  extracted divider. But the coarse staircase read up to 0.5% higher
  (859.8 against 855.2 MHz at 0.55 V), vlock_v moved from 0.52281 to
  0.52123 V, settle_cycles from 32 to 31 and power_mw from 1.0775 to
  1.0798 (lock bench, extracted divider, ``signoff sim signoff/budiv.toml
  lock --corner tt --at ratio=32 --at band=1`` on a scratch copy). The
  figures are not unchanged, so the bench keeps Gear integration.

CI time (open)
  A CI run on a clean clone took 56.1 minutes, and the lock bench's N=32
  run at tt 38 minutes of it, against the plan's 40 and 25. The CI run of
  the landing with the ceiling bench took 60.3 minutes, with other runs
  sharing the machine for most of it. Alone that run takes 34.7 minutes on the extracted divider (30.6 on
  the schematic), so no packing of the runs can bring the whole run under
  40 minutes while the bench simulates the whole macro for 56 reference
  cycles at 800 MHz. The four measures tried on the lock bench were a
  shorter closed loop (kept), control words tied to the rails (rejected),
  trapezoidal integration (rejected) and, before them, a looser tolerance
  on KLU (kept, see "Simulator options of the closed loop"). A loop run from the loop model's state, or
  a closed loop on a behavioural divider, would be the next step, and the
  second is not allowed between the macro's blocks.

Layout
------

Wide-line check built like the kit's deck
  The project's own check of the wide-line spacing rules first took every
  metal shape against the wide part of its layer with KLayout's default
  shielding, as the kit's deck does. Two 0.4 um Metal2 lines 0.23 um apart
  over 5 um then gave no violation, while a 0.4 um line beside a 0.2 um one
  was flagged, because each wide line shields the other's edge. The check
  now runs with shielding off and merges the markers, so one gap counts
  once. The kit's own deck, run on the same case, also misses it for M2.e,
  and it passes an N+ strip that lies partly beyond 20 um of a tie (LU.b),
  so the project's script stands in for both rules.

Drawing the divider
  ``layout/budiv_cells.tcl`` places the kit's sg13_lv devices from Magic's
  generators with their own vias turned off, PMOS in one row and NMOS in
  another around one Metal3 channel, and ``layout/budiv_div.tcl`` builds
  the divider from leaf procedures generated from the schematic's
  subcircuits. Four rule faults were met: the generator's vias landed
  0.08 um from the gate pad (M1.b, M2.b, V1.b) and lone pads broke M1.d and
  M2.d, so our own vias sit on lengthened pads; the n-well ended flush with
  the n-tap strip (NW.e) and now runs 0.3 um beyond it; short gate columns
  fell under the minimum area (M2.d), so columns are at least 0.75 um long;
  and a channel track ended 0.20 um from the next leaf's pad beside a
  riser (M3.b), so leaves stand 0.76 um apart.

Drawn first-cut divider too slow
  Drawn, the first-cut divider took 1357 fF of wiring on its first
  placement and gave no frame edge on its extracted netlist at tt, N=9.
  Twelve placements brought it to 404 fF (rst 28 against 3 fF estimated,
  qm 16.6 against 1 fF), where it counted N=9 at tt but missed N=2, 3, 10
  and 63 and N=9 at ss_cold. The schematic's estimates were about five
  times too low. That drawing was replaced by one of the ninth divider.

Drawn ninth divider too slow
  The ninth divider drawn takes 6422 um2 and 989 fF of wiring against
  138.5 fF of estimates (clk 38.5 against 3 fF, rst 49.5 against 4 fF, rq
  30.5 against 1 fF). It passes the kit deck's DRC, ``make rules`` and LVS
  against the schematic without its wire loads, but on its extracted
  netlist at tt N=3, 9, 10 and 63 are 2 periods long and N=2 stops
  (divider bench, extracted layout, a scratch configuration with the
  layout key). The reset pulse lasts 1.12 ns against about 0.6 ns on the
  schematic, so the first flop is still held at the next falling edge.
  Moving the word select beside the reset pulse cut w0 from 59.5 to
  20.6 fF, and moving the reset latch beside the match gate cut matchb
  from 17.9 to 12.8 fF, but neither mended the count. At ss_cold the
  divider bench finds no operating point on the extracted netlist. The
  next step is a placement that keeps rq, rst and the delay chain short,
  with the schematic's estimates raised to what the drawing gives.

Drawn divider counting
  We first judged a wider drawing of the ninth divider, every device about
  twice as wide and the reset delay cut to three inverters. It takes
  7417 um2 and 1114 fF of wiring, passes the kit deck's DRC, ``make rules``
  and LVS, and on its extracted netlist counts N=2, 3, 9, 10 and 63 at tt.
  At ss_cold N=3 stalls and N=9 and 10 are 2 periods long, and at ss_hot
  N=3, 9 and 10 miscount. Its schematic alone gave no frame edge at
  ss_cold N=9. The bench's clock driver now drove twice the gate load,
  with edges of 119 ps against 82 ps, and the decode reached the arming
  latch 74 ps after the falling edge. Six faults were then met on the
  extracted netlist at ss_cold and mended in turn.

  - The first flop's freeze gq rose 110 ps after the falling edge of a
    falling-edge match, so its reset gate released late and the next count
    was lost. gq now has a 6 um pull-up from qlb, the arming latch's stack
    is 3 um wide, and en's inverter is four times wider, since after enable
    the reset had held q0 for 700 ps.
  - The clk pin drove every clocked gate over 44 fF of wiring, with 180 ps
    edges. It now drives one inverter, whose output clkb drives a second,
    clki, and clki drives the clocked gates. The pin's wiring is 3 fF.
  - After a rising-edge match the first flop's reset gate rose 47 ps
    before the next falling edge, and q0 cleared after it. The reset gate,
    its NMOS and the latch's pull-up are wider.
  - After a falling-edge match the new word took 1.6 ns to reach the low
    compare, so the rising-edge arm took a stale decode and N=9 counted 7.
    The word select and the low word bits now sit between the low decode
    and the reset latch, only the upper word bits stay at the left end,
    and the word bit gates are wider.
  - At N=3 zs, taken from the far word bits' select, rose after the high
    phase in which it must arm. It is now taken from sel0, with the zero
    state decodes beside the word select.
  - The reset pulse lasted 900 ps at ss_cold, so at N=2 the latch did not
    recover within a period. The delay chain now sits beside its latch,
    with its inverters and the latch's feedback gate wider.

  The drawing now takes 8910 um2 and 1206 fF of wiring, and passes the
  kit deck's DRC, ``make rules`` and LVS. On its extracted netlist it
  counts as below (divider bench, extracted layout, ``signoff sim
  signoff/budiv_div.toml divider --samples 0``). The error is the worst
  period's, duty the period farthest from 50%, reset the shortest pulse.

  =======  ==  ==========  ========  ========  ==========
  corner   N   error       duty (%)  reset ps  power (uW)
  =======  ==  ==========  ========  ========  ==========
  tt       2   -2.7e-06    52.23     453       1702
  tt       3   -1.1e-05    53.28     456       1467
  tt       9   -4.5e-06    51.09     446       927
  tt       10  -5.0e-06    50.46     450       794
  tt       63  4.5e-05     50.16     448       550
  ss_hot   2   -2.1e-05    53.44     709       1244
  ss_hot   3   -4.9e-05    55.63     646       1173
  ss_hot   9   -4.5e-06    51.70     632       753
  ss_hot   10  -5.0e-06    50.77     637       632
  ss_hot   63  4.5e-05     50.28     631       442
  ss_cold  2   9.2e-05     53.59     721       1248
  ss_cold  3   7.0e-06     55.36     653       1171
  ss_cold  9   3.8e-05     51.56     641       750
  ss_cold  10  -5.0e-06    50.79     644       628
  ss_cold  63  4.5e-05     50.26     638       440
  ff_cold  2   -1.5e-07    51.38     310       2075
  ff_cold  3   -2.3e-06    52.19     309       1810
  ff_cold  9   -4.5e-06    50.72     301       1133
  ff_cold  10  -5.0e-06    50.28     304       966
  ff_cold  63  4.5e-05     50.11     302       673
  =======  ==  ==========  ========  ========  ==========

  The duty at N=9 and 10 lies within 47 to 53% at both slow corners. At
  odd N a frame half ends on a rising-edge match and the other on a
  falling-edge one, and duty of up to 55.6% at N=3 shows that the two
  paths still differ in latency. The falling-edge arm sits 20 um
  from the match gate and the rising-edge arm 5 to 14 um, with the clock
  buffers between them.

  Open points of this drawing:

  - clki reaches the match gate within 7 um of its buffer but the first
    flop 135 um away, across the low decode and the word select, so the
    two loads are not equal.
  - The divider takes 927 uW at N=9 at tt, against 200 uW on the
    schematic with its estimates and the plan's 250 uW.
  - The ratio sweep has not been run on the extracted netlist. A run by
    hand of the divider bench on it at ss_cold, N=4, divides by 12, as the
    schematic before it did (see "Divider at N=4 at the slow corners").

  Over 20 mismatch samples at ss_hot N=9 the extracted divider's duty lies
  between 51.54 and 51.85% (divider bench, extracted layout,
  ``signoff sim signoff/budiv.toml divider --corner ss_hot --at ratio=9``).

Drawn row beside undrawn bench cells
  With the layout key in ``signoff/budiv_div.toml`` the divider bench ran
  the extracted divider, but signoff judged divider_count_drawn on the
  schematic all the same, because the bench also simulates budiv_ctrl for
  the words, budiv_pfd as the frame load and budiv_clkbuf on the clock,
  and none of them is drawn. The row's figure was 1.41e-04 periods at
  worst (ss_cold, N=2) in a CI run on a clean clone.

  The drawn configuration now has a bench of the divider alone,
  ``benches/divider_alone.sp``. It drives the match words from sources
  formed as the control logic forms them, and a test compares them with
  the logic's RTL in Icarus at all 64 ratio settings. clk and frame carry
  the input capacitance of the clock pin buffer (6.2 fF) and of the
  detector's fb input (2.8 fF), each from the charge over a full swing at
  tt on the schematic, with the wire and pin loads of the divider bench.
  At tt, N=9 it gives ratio_error -4.5e-06, duty 51.117% against 51.119%,
  reset 448.8 ps against 449.0 ps and 928.9 uW against 928.8 uW from the
  divider bench with the blocks beside it (both on the extracted
  divider, ``signoff sim`` of each configuration at tt, N=9).

Clock buffers halfway (not kept)
  We moved the two clock inverters between the upper word bits and the
  last word bit, so that clki runs 77.5 um to the first flop's clock gates
  and 72.8 um to the match gate, and the falling-edge arm's ql inverter and
  the rising-edge arm's qr2 latch each stand 1.8 um from the match gate,
  both on one Metal3 track with Metal2 and Metal4 columns. It passed the
  kit deck's DRC, ``make rules`` and LVS, and it did not count.

  - clkb grew from 25 to 34 fF, and ck0, still formed beside the
    falling-edge arm, released the first flop's reset gate 200 ps after
    clk fell. q0 then reached only 0.83 V before the next rising edge, and
    one frame at N=4 at ss_cold was 5 periods long. The ck0 gate beside
    the clock inverters mended that.
  - qr2 carries 17 fF against ql's 6.6 fF, because it also feeds the hold
    and h4. The hold beside the qr2 latch cut its track from 35 to 19 um.
  - That drawing then counted N=2, 3, 4, 9 and 10 at ss_cold, ss_hot, tt
    and ff_cold, with N=3 at 56.09% at ss_cold and 56.34% at ss_hot, but
    N=63 failed at both slow corners (see "Divider at N=4 on the drawing").

  The drawing stays as before (divider bench, extracted layout, ``signoff
  sim signoff/budiv.toml divider --corner C --samples 0 --at ratio=R``).

  =======  ==  ==========  ========  ==========
  corner   N   error       duty (%)  power (uW)
  =======  ==  ==========  ========  ==========
  ss_cold  2   -3.8e-04    53.84
  ss_cold  3   -1.9e-04    56.09
  ss_cold  4   6.5e-06     52.01
  ss_cold  9   6.4e-05     51.40     785
  ss_cold  10  -5.0e-06    50.82
  ss_cold  63  no edge
  ss_hot   3   7.4e-04     56.34
  ss_hot   4   6.5e-06     51.96
  ss_hot   9   2.1e-05     51.59     790
  ss_hot   63  no edge
  tt       3   -1.2e-05    53.77
  tt       4   -2.0e-06    51.21
  tt       9   -4.5e-06    51.25     987
  tt       63  4.5e-05     50.18
  ff_cold  3   -4.9e-06    52.59
  ff_cold  4   -2.0e-06    50.76
  ff_cold  9   -4.5e-06    50.85     1231
  =======  ==  ==========  ========  ==========

  The table is of the moved drawing with the q0 keeper. Its N=2 and 10
  passed at every corner run.

Ratio sweep on the drawing at ss_cold (part)
  The ratio sweep on the committed drawing's extracted netlist at ss_cold
  (``scripts/ratio_sweep.sh ss_cold``, extracted layout) was stopped after
  ratios 2 to 39. Ratios 6 to 39 pass, with the worst count error
  5.8e-05 periods (N=37) and duty from 50.22 (N=38) to 52.35% (N=7).

  =====  ==========  ========  ======================
  N      error       duty (%)  fault
  =====  ==========  ========  ======================
  2      1.4e-04     53.61     duty
  3      -5.1e-05    55.43     duty
  4      none        none      miscounts
  5      3.0         none      counts 8
  =====  ==========  ========  ======================

  N=5 was not in the drawing's earlier runs. It has not been looked into.
  Ratios 40 to 63 at ss_cold all pass, within 7.5e-05 periods (N=54) and
  with duty from 50.13 to 50.39%, and at tt 61 of 62 pass, N=3 failing
  on duty at 53.36% (``scripts/ratio_sweep.sh``, extracted layout).
