Design failures
===============

Each failure below was met in simulation while the first cut and the preamplifier slice were built. The run that showed it is
named with its corner; scratch benches of single blocks are described, not kept.

Comparator slice
----------------

Asymmetric local-eval NOR
   The PMOS of the NOR gate that stops steering had the outn device next to the eval node, so the
   eval edge coupled more into outn than into outp. The threshold of slice 4 moved to about
   +190 mV (single-slice bench, typical). Each PMOS is now split into two legs in opposite order,
   so the coupling is equal on both outputs.

History in the interface's middle node
   With the footer at the bottom of the dynamic inverter, the node above it kept the voltage of the
   last decision and loaded the two latch outputs unequally. The slice showed 30 to 50 mV of
   hysteresis between rising and falling inputs (single-slice bench, typical). The minimum NMOS on
   the latch output now sits at the bottom, the footer above it, and the middle node has its own
   precharge device.

Reset during rst alone left memory
   The output that fell at the end of a decision coupled into the opposite well through the latch
   PMOS gate, and the node between a latch PMOS and its series switch was not recharged by the end
   of rst. The latch is now also held in reset while the wells precharge (local reset is rst or
   not preb).

Latch at L = 0.3 um too slow at typical
   The regeneration time constant was about 70 ps, so a 1 mV decision came after W had closed and
   the interface read the latch's common-mode level (single-slice bench, typical). The latch went
   to L = 0.13 um with doubled widths, which gives 1.07 ns recovery at typical.

Latch at L = 0.13 um without gain at slow
   At ss, 1.08 V, -20 C the NMOS and PMOS thresholds (0.54 and 0.56 V) add up to about VDD. The
   latch sat near 0.55 V with almost no gain, decided at about 850 ps and THERM never went high
   (single-slice bench, slow).

Latch starved by its series reset switches at slow
   A series PMOS in each latch drain had its source near 0.7 V with its body at VDD, so +200 mV
   took 330 ps to decide at slow. One shared PMOS header above the two latch PMOS sources now
   cuts the latch during reset.

Readout too slow at slow
   The NOR set-reset latch and its two buffer inverters took 350 to 450 ps from the interface to
   THERM at slow, so even a 200 mV input missed the capture edge. Set and reset NMOS now act on a
   weak cross-coupled pair, and THERM is driven from it through one inverter.

Late local reset left memory in the wells
   The local reset rose late at slow, so an output still fell after the precharge had ended and
   left about 9 mV of the previous decision in the wells. The reset gates are now sized for their
   30 fF load and the reset NMOS is 6 um wide.

Eval started late at slow
   A three-high PMOS stack of 0.5 um legs in the local NOR took 250 ps to start eval, and the
   balanced droop fell to 101 mV at slow. The pull-ups are now 3 um and 1 um wide.

Input-referred latch offset larger than planned
   A DC source in series with one latch gate (single-slice bench, typical, scratch copy) showed
   that 1 mV at a latch PMOS gate moves the input threshold by 13.7 mV and 1 mV at a latch NMOS
   gate by 1.85 mV. The latch offset therefore counts about 14 times at the input, not 6. With
   the present latch (PMOS 16/0.13 um, NMOS 8/0.3 um) the estimate is 2.2 mV at the latch and
   about 30 mV at the input. This is open: see the design review table.

Regeneration too slow at slow for a 1 mV input
   The regeneration time constant at slow is about 60 ps against the 35 ps budget. A 1 mV input
   decides at 0.96 to 1.0 ns, after W has closed at 0.975 ns. NMOS lengths of 0.2 to 0.5 um, PMOS
   lengths of 0.13 to 0.3 um and widths from one to four times the present ones did not close
   it. This is open: see the design review table.

Comparator slice with preamplifier
----------------------------------

The slice was rebuilt with a static preamplifier and one well-stage pair. Unless said otherwise the
runs below are schematic runs of slices 1, 4 and 7 alone on ideal phases (benches/lib/block.inc)
with the project's bias, at the corner named.

Wells lifted when the latch left reset
   With the outputs held at VSS under a shared header, the header node and the rising outputs
   lifted both wells by 70 to 125 mV through the PMOS junctions when the latch was released
   (typical and slow). The lift is common, but a trim capacitor attenuates it as it attenuates
   the droop, with the opposite sign, so while the wells still integrated after the release the
   trim moved the threshold the wrong way at typical and the right way at slow. Matched
   capacitors from the reset node took the charge back only at one corner. Fixed by ending the
   integration at the release (below): the droop is then complete before the lift, and larger.

Latch resting at VDD with a footer
   As a cure for the lift, the latch was tried with its outputs resting at VDD and an NMOS
   footer. Its NMOS then decide at full overdrive before the PMOS in the wells act, and the
   latch-only bench (make latch, ten samples, all four draws) gave 92.9 mV of sigma in well
   difference at typical and 142 mV at slow, against 15.7 mV and 14.2 mV for the same devices
   resting at VSS under a header (make latch, same seeds). Its regeneration time constant was 36 ps at typical and 61 ps at slow. The trim
   bench found thresholds beyond 500 mV. Reverted to outputs at VSS.

Shorting switch with an uneven junction
   In the footed latch above, the switch that shorted the outputs in reset was one PMOS with ng = 2, which puts about
   0.6 um2 more junction on its source than on its drain. On the latch-only bench that was
   50 mV of well difference at balance (typical). Two devices with drain and source swapped
   removed it.

Latch sized on the latch-only bench
   The latch-only bench at slow (all four draws, ten seeds) gave for outputs resting at VSS: 8 x
   3/0.3 um PMOS and 8 x 1/0.3 um NMOS a side 96 ps of regeneration time constant; PMOS at
   L = 0.2 um 68 to 75 ps, at 0.15 um 60 ps but 14.3 mV of sigma against 12.5 mV; four devices a
   side of 8/0.2 um (PMOS) and 6/0.3 um (NMOS) 62 ps and 11 mV on a scratch copy. As drawn into the
   slice (make latch): 14.2 mV of sigma and 61.8 ps at slow, 15.7 mV and 36.9 ps at typical. The
   35 ps of the plan is missed at slow, so recovery at slow stays open; splitting a side into
   separate devices averages the kit's length and width draws, which are not scaled by area.

Wells still falling during regeneration
   With the well stage running until the latch decided, a falling well pulled its own PMOS
   drain down through the junction. At slow, where the latch sits near its trip point with
   little gain, that outweighed the body effect and a +100 mV input was decided as negative.
   The well stage now stops when the latch is released (evalk = eval and not release).

Switched-capacitor well-stage bias without an operating point
   A switched capacitor from the clock set the well-stage current, as the review proposed. It
   carries no DC current, so every transient began with no droop and the searches of the
   threshold benches, which start from the operating point, read wrong codes for the first
   three to five conversions; wake-up would have needed the same time. The current now comes
   from an rppd from VDD into a diode. The window over which the wells integrate is set by gate
   delays, which stretch at slow while the current falls, so the two partly cancel.

Well-stage tail in triode
   A 4/1 um tail under a 4/0.3 um pair sat at 0.18 V of drain voltage at typical, so the droop
   followed the headroom and not the bias. The pair is now 12/0.5 um for a lower threshold and
   the tail 16/0.5 um.

Precharge too weak for the droop at slow
   4 um precharge switches left the wells 30 mV below VDD at the next edge at slow, a memory of
   the previous droop. They are 16 um now, with an 4 um equaliser.

Latch reset still running when the precharge ended at slow
   The loser of the previous decision was still rising when the precharge opened, and left 4 mV
   of well difference. The local reset gates and the reset PMOS were widened, and the ideal
   phases start the precharge 285 ps ahead of the edge.

Precharge switches lifting the wells
   The 16 um precharge switches lift both wells by about 80 mV as they open (typical). Half-size
   dummies on a locally inverted phase were added, but the inverter switches before the
   precharge PMOS has turned off, so most of the lift remains. Open: the lift is common and
   comes before the integration window.

Unbuffered local eval slow at slow
   evalk drives the well-stage switch directly from a NOR and took 250 ps to rise at slow. It
   is now buffered by two inverters.

Trim too strong
   With 1 kohm of degeneration the least trim step was 3.3 to 5.1 mV on slice 4 and the reach
   above 100 mV (typical and slow), because a trim step scales as the unit's share of the well
   capacitance over the well stage's gm/I and the preamplifier gain. The degeneration was cut
   to 300 ohm and the well capacitance raised.

Decisions that remember the conversion before
   With the footed latch, the trim bench on slices 1, 4 and 7 alone (typical, no mismatch) found
   a threshold 1.3 mV away untrimmed, and up to 8 mV away trimmed, when every conversion followed
   one at another setting, against the same search with each setting held for one more
   conversion. The trim bench holds every change of setting for one conversion, which doubles its
   cost. Not re-measured on the latch resting at VSS.

No threshold at full bank A at slow
   With the footed latch, slice 7 at bank A code 31 never decided high for any input up to 500 mV
   above its ideal threshold (trim bench, slow, no mismatch). With the latch resting at VSS the
   threshold benches of slices 1, 4 and 7 alone found bank A at code 31 on every slice at slow.

Trim rows on the preamplifier slice
   Three recorded attempts, each with the trim bench (schematic):

   1. First cut, latch PMOS 16/0.13 um: 33 of 40 seeds gave no value, thresholds beyond 400 mV
      (trim on the whole flash, typical and slow).
   2. Preamplifier slice with the footed latch: no value at typical on either of two mismatch
      samples, slice 7 more than 500 mV above its ideal threshold (trim on slices 1, 4 and 7
      alone).
   3. Preamplifier slice with the latch at VSS under a header, 300 ohm of degeneration and
      167 fF of well cmim (trim on slices 1, 4 and 7 alone, typical, two mismatch samples):
      untrimmed offsets of 30.6 and 83.9 mV at the worst slice, a reach of 15.8 to 47.2 mV with
      bank A moving some thresholds the wrong way, residuals of 56.6 and 130.9 mV. Without
      mismatch the same slices trim the right way at typical and slow with steps of 0.4 to 2.5 mV
      and a reach of 32 to 71 mV. The mismatch of the preamplifier and well stage was not
      broken down then, because the offset budget generator read only the first cut's instances.


Integration running on into regeneration
   With evalk taken from the latch release, the well stage stopped one NOR and two inverters after
   the latch was released, and its pair kept drawing from the wells for another 200 ps while it
   charged its own source node. In a scratch transient of slices 1, 4 and 7 on ideal phases
   (typical, vid = 5 mV on slice 4) the well difference was 0.3 to 0.9 mV when the latch was
   released and 4.5 mV when it decided, so the latch saw mostly what arrived during its own
   regeneration, together with the pull of each falling well on its own PMOS drain. This is the
   likely cause of bank A moving thresholds the wrong way under mismatch in the third attempt
   above. Integration now runs while CLK and rst are both high. ek1, a NAND of evalbn and rst, lifts
   the pair's sources to VDD - Vt one gate after rst falls, and rloc releases the latch a gate later.

Well capacitance too large for the integration current
   With 167 fF of cmim a side the well came to about 430 fF with the junctions of the latch,
   precharge and trim devices (100 uA a side dropped the wells 70 mV in 300 ps, same transient).
   The balanced droop was 60 to 70 mV and the gain from the input to the well difference 0.4 to 0.8
   at release, so the latch's 14 to 16 mV of well-referred sigma came to 20 mV or more at the input.
   The cmim was removed (about 75 fF a well), the precharge switches halved to 8 um and the
   dummies cut to 3 um, because the smaller well took a 170 mV lift from the precharge without
   them and a 70 mV fall with the 9 um ones.

Release kick sets the sign of the trim
   When rloc falls the header lifts the latch's source node by about 0.8 V, and the wells rise 270
   to 300 mV with it through the PMOS junctions and channels (typical). That lift is larger than
   the droop of the integration, so a well with more capacitance ends up lower, not higher. With
   bank A on WA, code 1 moved the thresholds of slices 1, 4 and 7 by -2.6 to -3.2 mV and code 16
   by -34 to -43 mV (thr, typical, no mismatch). Bank A now sits on WB, so TA still raises the
   threshold, and each bit is six cmim in series (1.05 fF unit) to bring the first step under
   2.2 mV: code 1 moves the thresholds by 1.7 to 2.1 mV (same bench). A 40 fF cmim on each well
   was also tried against the lift: it halved the lift but cut the balanced droop to 67 mV and the
   gain to the wells from 1.65 to 1.08, and was removed.

Well stage still drawing after evalk falls
   Switching only the tail left the pair to charge its own source node from the wells for about
   200 ps after evalk fell, while the latch regenerated. Three stops were tried on the block
   bench (slices 1, 4 and 7, vid = 5 mV on slice 4, typical and slow):

   1. An NMOS from VDD lifting the pair's sources to VDD - Vt while evalk is low. It stopped
      the pair at once, but the tail then had to pull the sources back down before the next
      integration, which cost 50 to 100 ps of a 250 ps window and dropped the gain to the wells
      to 0.8 at typical and 0.6 at slow.
   2. The tail switch above the tail, so that only the pair's sources are left to charge. The
      falling gate of the switch pulled those sources down by 0.4 V and the pair drew 85 uA
      from the wells for another 150 ps.
   3. Drain switches between the pair and the wells, gated by evalk with the tail. The wells
      hold still once evalk falls. This is kept.

Latch too slow for the cycle at slow
   At slow (1.08 V, -20 C) the latch NMOS and PMOS thresholds nearly add up to the supply, and
   the latch-only bench gives a 62 ps time constant with the wells 100 mV below VDD and 72 ps
   with them 200 mV above it, where the release lift puts them. A well difference of 1 mV
   resolves 568 and 674 ps after release. On the block bench with the clock generator the latch
   is released 520 ps after the edge at slow and a 5 mV input decides 620 ps later, after w has
   closed (about 1.01 ns). Inputs within several millivolts of the threshold are then read from
   the previous decision, which shows as hysteresis in the threshold searches at slow. A footer
   that holds the latch NMOS off for three gate delays after release was tried on the latch-only
   bench and made it slower (690 ps for 1 mV), so it was dropped. The w window now ends earlier
   at every corner so that the precharge keeps about 230 ps at slow; the slow corner stays open.


Wells 550 mV below VDD in the first cycle of a bench
   The recovery bench on slices 1, 4 and 7 with the clock generator (typical) reported a well
   droop of 576 mV. All six wells fell together in the clock generator's first internal cycle:
   the benches started with PD low, so the latches had been released and decided before the
   clock generator was enabled, and the first rst reset them while the precharge was off. The
   falling header node and output pulled both wells down. In a real start the lane leaves
   power-down, where preb holds the latches in reset and the wells at VDD. The block and
   three-slice benches now start in power-down for 1 ns, and the same bench gives 180 mV at
   typical and 216 mV at fast. The whole-flash decks still start with PD low.

Heaviest well below VDD - 300 mV after rstb was sped up
   A faster rstb lengthened the integration window from about 130 to 230 ps at typical, and the
   heaviest well on the recovery bench went 490 mV below VDD at slow. The well-stage tail was cut
   from 2 um to 1.2 um.

Full-scale input remembered by the preamplifier
   With the input 1 mV beyond the threshold after 200 mV of the opposite sign, every slice read
   the opposite sign (recov, typical, whole bench). The waveforms showed the preamplifier outputs
   still 3.6 mV short of their settled value when the wells integrated: they had swung 300 to
   500 mV on the full-scale input and settled with about 235 ps, and the input changes only
   625 ps ahead of the edge. Shorting the outputs from the CLK fall to the start of the precharge
   left 1.2 to 1.5 mV of the conversion before at the outputs, which decayed with about 250 ps
   after the short opened, even with the short doubled to 8 um. The rest came from the well-stage
   drains, which float between conversions and settle through the pair's channels into the pair's
   gates. Pulling the drains to VDD stopped the integration altogether, because the NMOS drain
   switches then had no gate drive, and the latch never decided. Shorting the drains to each
   other with an NMOS, in the same window as the outputs, leaves 0.04 to 0.28 mV at the outputs
   (slices 1, 4 and 7 at their thresholds after 200 mV of either sign, typical). Recovery is
   then 1.02 ns at typical and 0.87 ns at fast.

Readout and reset timing at slow
   On the three-slice bench with the clock generator at slow (1.08 V, -20 C, slice 4, after the
   preamplifier short above) the latch is released 0.50 ns after the edge, its outputs reach
   their common level of about 0.47 V at 0.66 ns, and a 5 mV input resolves at 1.05 ns, a
   200 mV one at 0.89 ns. w reaches only 0.86 V, between 0.78 and 0.96 ns. During it the
   interface nodes are lifted to 1.21 V by coupling and fall by only 0.15 V, so the readout kept
   its start-up level through 32 conversions, 200 mV inputs of both signs included. The latch
   reset starts 110 ps after preb falls, and the outputs fall at the end of the precharge (1.27 to
   1.39 ns, while preb rises from 1.33 ns). That leaves about 4 mV between the wells with the sign
   of the decision before: a 5 mV input gave -12.3 mV and then +8.6 mV at the wells in two
   conversions in a row. Local eval driven by rstb alone, without evalb, and a w ramp device at
   0.7 um instead of 1 um moved the start of the integration 25 ps earlier and the end of w
   13 ps later, with the release unchanged, so neither was kept. The slow corner needs the latch
   reset at the start of the precharge, a full-swing w that ends after the latch has decided and
   an earlier release. It stays open.

Slice leakage in power-down
   The whole flash drew 2.85 uA in power-down at ff, 1.08 V, 100 C with typical passives, 2.37 uA
   of it in the slices (pdn, fast_hot_low of make crossings, schematic), and 3.30 uA at the fast
   corner (slices 2.76 uA) once the local eval, rloc and equaliser gates had been widened for
   their wiring (see Local control nets too weak for their wiring). The off latch header flows on
   through the latch PMOS into the reset NMOS that hold the outputs low. An operating point of the
   fast-corner deck in power-down, with each device of one slice narrowed to nothing in turn,
   ranked the leaking devices of a slice: the latch header (56 nA at 40/0.2 um), the rloc
   pull-down stack (52 nA, its preb device off with 1.13 V across it), the local eval stack
   (25 nA), and the preamplifier header, reset inverter and eq inverter (12 to 15 nA each).
   An lv PMOS at ff and 100 C leaks 7.0 nA/um at L = 0.13 um but 1.8 nA/um at 0.2 um, and an lv
   NMOS leaks least at 0.13 um (3.2 nA/um, against 9.2 at 0.2 um and 17 at 0.3 um). A latch
   header of 40/0.2 um instead of 32/0.13 um and a preamplifier header of 10/0.2 um gave 2.24 uA at
   fast, slices 1.74 uA, with recovery at 1.031 ns and 197 mV of droop at typical (recov,
   schematic). The eval NOR and the eq inverter PMOS at L = 0.15 um gave 2.16 uA and were not
   kept, since the saving is small against their slower edges on the extracted wiring. The rloc
   stack and the header take most of what is left. The longer latch header only held recovery
   with the widened local gates (below), so the slice keeps the 32/0.13 um header and the
   10/0.2 um preamplifier header: 2.60 uA at fast (pdn, schematic). Latch outputs free to rise in power-down, so
   that the header sees no drain voltage, or a power-down switch stacked with the header have not
   been tried. This is open.

Wells below VDD - 300 mV at slow after the local gates grew
   With the widened local gates and the 40/0.2 um header the deepest well of the whole flash fell
   477 mV at slow (steps, schematic), against the specification's 300 mV. The stronger eval NOR
   starts the integration earlier, and at slow the window was already the longest. Each variant
   below ran steps at slow, recov at typical and pdn at fast (schematic, whole flash):

   ======================================================  =========  ===========  ========
   Slice                                                   Slow well  Recovery     PD fast
   ======================================================  =========  ===========  ========
   widened gates, 40/0.2 um header                         477 mV     1.031 ns     2.24 uA
   eval NOR at 10 um, rest as above                        388 mV     not run      not run
   gates at their sizes, 40/0.2 um header                  249 mV     never valid  1.82 uA
   rloc gates widened only, 40/0.2 um header               204 mV     never valid  2.01 uA
   equaliser gates widened only, 40/0.2 um header          348 mV     never valid  1.95 uA
   gates at their sizes, 36/0.15 um header                 182 mV     never valid  2.16 uA
   gates at their sizes, 32/0.13 um header                 162 mV     1.026 ns     2.60 uA
   ======================================================  =========  ===========  ========

   Every slower header left the decision after 200 mV of one sign still carrying that sign 1 mV
   beyond the threshold, because the latch is released later. The plan ranks the wells at every
   corner first, so the slice keeps its gate sizes and the 32/0.13 um header, and power-down
   current stays open. The extracted evalk problem returns with these sizes, and stays open with
   the rest of the extraction.

Input switch and bias
---------------------

Input switch too slow at slow
   With the PMOS well at VDD the switch's time constant was 0.9 ns at 0.6 V (ss, -20 C), because
   the NMOS is off there and the PMOS is back-biased. Each PMOS now has its well tied to its own
   input and is 64 um wide, which gives 64 ps (50 ohm source, 125 fF load, slow).

Bias leakage in power-down
   The bias drew 360 nA in PD at fast. Long NMOS (L = 1 um) leak about 20 nA/um at ff, 100 C, and
   the large core NMOS had VDD on its drain. A foot switch under the core resistor, a stacked
   sense device and shorter core devices brought it to 51 nA (bias alone, 1 us in PD, fast).

Boost overshoot
   A 4 um boost device overshot the final nbias current by 86 %, because the comparator that
   cuts it needs 0.3 to 0.4 ns at the nbias slew rate. A 1 um boost, a comparator of two tail
   units and a cut at 0.8 of the final current bring the overshoot to 26 % at typical.

Boost re-trigger
   At slow the comparator output rose again about 10 ns after release, as the core drifted, and
   turned the boost back on. A latch set in PD now keeps the boost off once it has been cut.

Slow bias core
   With L = 1 um devices and 14 kohm the core took 15 to 25 ns to settle. Shorter devices
   (L = 0.5 and 0.3 um) with 8 kohm bring typical to 4 ns, but slow still needs 13 ns against
   the 8 ns of the wake-up budget (bias bench, slow). This is open.

Bias settling on the doubled tail load
   With 14 tail units of w=8u l=1u ng=8 on nbias the bias settled within 1 % only 13.4 ns after
   release at slow (bias, slow, schematic). The boost was cut near 88 %, the core then pulled
   nbias back to 79 % and both rose with a time constant of about 3 ns: the core, slowed by the
   PMOS gates on vp at L = 0.3 um, and the nbias diode against 1 pF of tail gates. Doubling the
   output branch alone made it worse (12.5 ns), because the larger mirror loaded vp further.
   PMOS at L = 0.16 um with the same W/L, 1.5 times the output current and a three times wider
   injection path bring it to 5.4 ns (wake copy alone, slow, scratch deck). A cut at 0.6 of the
   core's present value undershot at slow (10.1 ns) and one at 0.8 with the first output branch
   overshot 37 % at typical (9.0 ns).

Bias bench passed with a wrong release time
   A time out of order in the PD source of the bias bench released PD at once, and the bench read
   0 ns of settling, a pass for the wrong reason. The source now has its times in order.

Bias bench missed the start-up fault
   Taking each case's current at the end of the run passed the bias without its start-up path at
   typical and fast, because the beta multiplier leaves the zero state on leakage after 0.1 to
   6 us. The released copy is now sampled 20 ns after release, the time the flash allows.

Clock generator
---------------

RC taps read by plain inverters at slow
   At ss, -20 C, 1.08 V a plain inverter barely conducts near its trip point, so reading the slow
   ramp of an RC tap took 2.2 times as long as at typical, and the RC tap widened the corner
   spread. Skewed sense inverters and a smaller RC share leave about 1.45 times.

Taps slow on both edges
   A tap timed from the CLK falling edge also had to recover from the rising edge within half a
   period. At slow it did not, and preb glitched at CLK falling. Each tap is now cleared at once by
   the opposite clock phase.

Release synchroniser too slow
   The kit's dfrbp_1 takes about 450 ps from clock to output at slow, so enable arrived after the
   first edge and the first cycle after PD release was short. A pair of rising-edge flops and a
   latch open while CLK is low fix 800 MHz; the first cycle at 1 GHz at slow is still short.

One overloaded gated-clock node
   One NAND drove about 350 um of gate and the delay chain, which cost 70 to 100 ps a stage. Small
   complex gates now feed large inverters, and the chain has its own drivers.

Order of w and preb left to sizing
   The end of w and the start of preb came through the same number of stages, so their order
   depended on device sizes. preb now starts from a tap one RC step after the tap that ends w.

Power-down current read during the start-up transient
   A first PD current figure was taken 1.5 to 2.9 ns into the run and caught the start-up
   transient. PD current is now taken after microseconds in PD.

Phases three stages behind CLK
   The first rebuild gated CLK with a NAND, buffered it and drove each phase line from the
   buffer. With each stage at a fanout of four or five (40 to 45 ps at typical) evalb fell
   110 ps after CLK at typical and 200 ps at slow, and rst ended 240 to 270 ps after CLK at
   slow (clkgen, typical and slow, schematic). CLK comes from a 50 ohm source, so it now drives
   the evalb NAND and the w NOR itself, and rst and preb switch one stage after the gated
   clock ck_n.

Non-timed edges too slow at slow
   The chain inverters were skewed toward their timed edges with 0.3 to 1 um devices on the
   other side. At slow the node d1 was still falling 850 ps after CLK fell, so rst rose only
   when d1 finally fell and gave a runt pulse (clkgen, slow). Every non-timed edge is now sized
   to finish well inside half a period at slow.

Precharge squeezed at slow
   The w width stretches about 1.4 times from typical to slow even with a long-channel timing
   stage, and the four stages from the end of w to the fall of preb took 250 ps at slow, so the
   precharge started after the next CLK rising edge (clkgen, slow). The w NOR now reads d2b one
   stage earlier, preb falls through a two-high stack from pre_go, and the long-channel stage
   was shortened: w is 255 ps wide at typical and the precharge 157 ps at slow.

Clock generator leakage in power-down
   The rebuilt generator drew 609 nA at fast in power-down with the clock stopped (clkgen alone,
   fast, scratch deck), mostly through the wide preb, rst and w pull-ups, each a single off
   PMOS. A header off in power-down now stacks the preb and w pull-ups, and d1 is held high so
   that both PMOS of the rst stage are off: 378 nA with the clock stopped and 588 nA with it
   running (pdn, fast, schematic).

Clock pumping the synchroniser NOR in power-down
   With the clock running in power-down, the NOR that feeds CLK to the release flops drew
   150 nA more than with the clock stopped (clkgen alone with one supply per section, fast,
   scratch deck). CLK drove the PMOS next to VDD, and each cycle the node between the two PMOS
   was charged from VDD. CLK now drives the PMOS next to the output: the clock generator draws
   431 nA in power-down (pdn, fast, schematic).

Power-down current averaged from a coarse time step
   pdn averaged the sampled supply currents at its 1 ns step while the clock ran. On the clock
   generator alone the same state read -0.94 uA at a 1 ns step, +0.13 uA at 5 ps and +0.76 uA
   at 1 ps (fast, scratch deck), because the charge of the clock edges falls between samples.
   pdn now integrates each supply current on a capacitor in the deck, which the simulator
   integrates with its own method: 632 nA at a 1 ns step against 609 nA at 5 ps.

Reset and precharge on one gated clock
   With the new slice the precharge line carries about 525 fF (71 fF of gate a slice and wire)
   against 110 fF before. On the one gated clock ck_n, rst rose 86 ps and preb 92 ps after CLK
   and rst fell only 30 ps later without reaching the rail (clkgen, typical, schematic). The
   slice's local reset is rst or not preb, so rst rising after preb would release the latch for
   a moment. The preb stage now has a gated clock of its own (ckp_n), and rst rises about 25 ps
   ahead of preb.

d1 not back low at slow
   Upsizing the d1 inverter for the wider rst stage left the 1.5 um stacked pull-up of d1b too
   weak. At slow, d1b was at 0.77 V and d1 at 0.92 V when CLK rose, so rst gave a 0.22 V runt
   (clkgen, slow, scratch deck). The stack is now 8 um a device.

w width from an rppd and MIM delay
   An RC delay (rppd into a MIM cap) in place of the long-channel stage was tried to hold the w
   width over corners. The slow ramp it gives is read by an inverter whose trip point moves with
   the corner, and the width still stretched 1.55 times from typical to slow (clkgen, typical and
   slow, scratch deck), no better than the long-channel stage, which was kept.

Precharge and w at slow
   w stretches 1.3 times and the step from the end of w to the fall of preb 0.9 times from
   typical to slow, while preb must rise within about 120 ps of the next CLK rise. With w 300 ps
   wide at typical the precharge was 165 ps at slow (clkgen, slow, schematic). w is now 260 ps
   wide at typical, which leaves 230 ps of precharge at slow.

Preb header leakage
   The preb pull-up and its power-down header (96 and 192 um) leak about 250 nA at fast in
   power-down even stacked, and the clock generator draws 0.98 uA there (pdn, fast, schematic).
   A 300 um thick-oxide header cut the clock generator alone to 0.53 uA with the clock stopped
   but delayed preb to 134 ps after CLK (clkgen alone, fast and typical, scratch deck), so it
   was not kept. Open.

Clock generator for the long reset window
-----------------------------------------

The generator was rebuilt so that rst ends the well integration about 250 ps after the clock
edge, and for power. Scratch runs below are of the clock generator alone on the phase loads of
the clkgen bench, some with one supply per section.

Slow ramps read by loaded inverters
   The first chain read each long-channel node with an inverter that also drove the next
   gates. Every stage lagged 50 to 140 ps behind its ramp and rst fell 330 to 450 ps after CLK
   at typical (scratch, typical). Each slow node now feeds one small inverter with a high trip
   point, and the drivers follow that inverter.

Reset rising after the precharge
   rst and preb are each driven one stage after a gate of their own on CLK. With a 44 um preb
   pull-up and the preb gate as fast as the rst gate, rst rose 2 ps after preb at slow (clkgen,
   slow, schematic), which would release the slice's latch for a moment. The preb gate was
   narrowed, and rst now leads preb by 22 to 28 ps at every corner (clkgen, schematic).

Precharge after the next edge at slow
   pre_go first read w through three PMOS in series. With 36 um of pull-down gate it lagged w by
   120 ps at slow, and preb fell after the next CLK rising edge (scratch, slow). pre_go now reads
   r2, which falls with w, and preb follows w by 61 ps at fast and 150 ps at slow (clkgen,
   schematic).

CLK pumping the write timing node in power-down
   The r1 pull-down had CLK on the NMOS next to VSS. In power-down each CLK fall coupled the node
   between the two NMOS below ground and r1 was recharged from VDD: 212 nA at fast with the clock
   running against 4 nA with it stopped (scratch, fast, one supply per section). CLK is now on
   the NMOS next to r1, which brings it to 9 nA.

Synchroniser cells leaking in power-down
   The two flops, the latch and the inverters of the release synchroniser leaked 127 nA at fast
   in power-down (scratch, fast). The flops and the latch now sit on a rail that is cut and held
   at VSS in power-down, and their reset is released only once the rail is up (51 nA).

Enable late after release at slow
   On the cut rail the first evaluation after release lasted 268 ps at slow (clkgen, slow,
   schematic). The rail dipped 140 mV while the latch switched, and an inv_2 drove the 80 fF of
   enable. A 150 fF cmim on the rail, a nor3_2 and a driver of its own for enable give 447 ps,
   still short of the 620 ps of a steady cycle (the previous generator gave 534 ps). Open.

Precharge held high in power-down
   With preb held high in power-down, the slices' latches left reset (their local reset is rst
   or not preb) over wells that were no longer precharged, and the slices drew 1167 uA at fast
   (pdn, fast, schematic). preb is held low in power-down again. Its 60 um pull-up on a 120 um
   header then leaks about 150 nA, and the clock generator draws 0.41 uA (pdn, fast,
   schematic), inside its 0.5 uA share in Mazrik architecture (Revision 2, Power and
   power-down current) but above the 0.3 uA aimed for. Open.

Clock power above 1 mW
   The budget is 1.0 mW (Mazrik architecture, Revision 2, Power and power-down current), and
   the four phase loads alone take C V^2 f = 0.85 mW at typical (738 fF). The generator draws
   1.50 mW (clkgen, typical, schematic), against 2.41 mW before: evalb 0.15 mW for a 0.11 mW
   load, rst 0.28 mW for 0.09 mW, w with pre_go, which shares its header, 0.25 mW for 0.05 mW,
   and preb 0.83 mW for 0.61 mW. The rest is the drain and gate charge of drivers sized for
   the edges and for the order of rst and preb, and the two timing chains. Open.

Clock generator for the wiring of the drawn slices
--------------------------------------------------

The phase nets were first estimated for seven slices at about 25 um pitch. The drawn slice is
206.1 x 164.1 um, so the top level now places the slices in a column and gives each phase net
161 fF of wiring. Scratch runs below are of the clock generator alone on the phase loads of the
clkgen bench, or transients of the steps bench with the slices' inner nets saved.

Phase drivers sized for 25 fF of wiring
   With 161 fF on each phase net and the clock generator as it was, 107 of 128 steps were wrong
   at typical and the deepest well fell only 51 mV (steps, typical, schematic). rst peaked at
   0.78 V at typical and 0.59 V at slow and lasted 84 ps instead of 151 ps at typical, and w
   did not reach VDD/2 at typical or slow (clkgen, schematic, on the new loads). The wells
   barely integrated. The rst, evalb, w and preb drivers and the stages ahead of them were
   widened for the new loads.

rst_end_n short of the rail at slow
   With the rst driver doubled, the 1.5 and 3 um stacked pull-up of rst_end_n no longer charged
   its 40 um of gate within the period at slow. It was at 0.78 V at the next CLK edge and rst
   gave a 0.77 V runt (scratch, slow). The pull-up, the pull-down and the sense inverter ahead of
   them were widened.

r1 and n1 not back within half a period at slow
   With the w pull-up three times wider, r1 did not fall through its 3 um pull-down stack while
   CLK was high at slow, so w never rose, and the 0.8 um pull-up of n1 recharged it only to
   0.99 V (scratch, slow). Both were widened, and the long-channel n1 pull-down with them, so
   that w ends 30 to 50 ps later than before and the precharge keeps 270 ps at slow (clkgen,
   schematic).

Typical transistors at the low supply
   The three corners pair 1.08 V only with slow transistors. With typical transistors at 1.08 V
   and 27 C, 22 of 128 steps were wrong (steps, schematic, with 25 fF on each phase net). In a
   transient of the same run, slice 1 with its input 15 mV below threshold saw rst rise 117 ps
   after the CLK edge and evalk only 247 ps after it, because rst and the local gates switched
   slowly at the low supply. The latch was released at 418 ps and its outputs parted by VDD/2 at
   811 ps. w rose at 739 ps but reached only 0.87 V before it closed at 891 ps, so the interface
   node fell to 0.55 V and the readout kept the previous bit. With the drivers widened for the
   wiring, rst rises at 91 ps, evalk at 197 ps and the latch is released at 372 ps, the same
   outputs part at 765 ps, and w reaches 1.09 V and stays high until 943 ps (scratch transient,
   same input). The steps bench gives no wrong step at 27 C or at -20 C (steps, typical
   transistors, 1.08 V, schematic), and these two cases are now a row of signoff/mazrik.toml.
   At slow (ss) the latch still decides after w closes (steps_every_corner).

Input settling on the longer input wiring
   The input lines now carry 161 fF of wiring each instead of 20 fF. At slow the differential
   input at the slices settles with a time constant of about 95 ps (10 % of a 94 to 157 mV
   step left after 218 to 233 ps, 1 % after 447 to 518 ps), against the 80 ps of Mazrik
   architecture (Budgets) and the 64 ps that the input switch was sized for. The input at the
   slices is still 0.3 to 0.7 mV from its final value 800 ps after the step, about when the
   integration starts (scratch transient of the steps bench, slow). That lies well inside the
   10 mV guard band, so the switch was kept.

Bias settling on the longer nbias wiring
   With 161 fF of wiring on nbias instead of 30 fF, the tail current settles to 1 % in 7.1 ns at
   typical, 8.3 ns at slow and 6.3 ns at fast after the release (bias, schematic), against 5.8,
   5.2 and 5.7 ns before and the 8 ns that Mazrik architecture (Revision 3) allows at slow. The
   first correct conversion comes 4.7 ns after the release at typical and fast (wake,
   schematic), well inside 20 ns, so the boost was not resized.

Power-down current of the wider drivers
   The widened drivers raised the clock generator's power-down current from 0.40 to 0.87 uA at
   fast (clock generator alone in power-down with the clock running, fast, scratch deck): the
   rst driver 0.18 uA, the w pull-up 0.13 uA, the preb pull-up 0.06 uA and the rest 0.10 uA.
   The three headers and the rst_end_n pull-up, which are off in power-down, were drawn at
   L = 0.2 um, and the w pull-up at 40 um rather than 60 um, which gives 0.70 uA (same deck) and
   0.71 uA in the whole flash (pdn, fast, schematic). Open (power_down_current).

Kickback
--------

Kickback of 19.5 mV at the ladder taps
   The kick bench (seven slices, alternating full-scale input, typical) showed 19.5 mV at the
   middle tap against 1.5 mV. The waveforms show the tap dipping when a slice's local eval ends:
   evalk falls slowly once the latch has decided, and the VDD-side steering switch is driven by an
   inverter of evalk, so both steering switches are nearly off for about 150 ps. The drain nodes
   of the reference pair fall from 0.48 to 0.15 V and the common source by 75 mV, and the
   reference gates take that charge from the taps. Three attempts were run:

   * steering inverter skewed to a high trip point (PMOS 2 um, NMOS 0.15 um): 18.0 mV;
   * tap cmim raised from 150 fF to 0.94 pF, inverter NMOS at L = 0.5 um: 4.4 mV, but the
     VDD-side switch then stayed partly on during eval;
   * tap cmim at 1.7 pF (the most that wake-up allows) and inverter 4 um / 0.3 um: 2.5 mV.

   The rest comes from the inverter's trip point, which cannot rise above VDD less the PMOS
   threshold. Meeting 1.5 mV needs steering gates that overlap near VDD (make before break),
   which changes the slice's eval logic. This is open.

Skewed steering inverter reversed the trim
   With the steering inverter of the third attempt above, the trim bench (typical, no mismatch)
   found that all of bank A lowered threshold 4 by about 8 mV and bank B raised it, the opposite
   of the slice's stated polarity, and the trim search drove the residual to 20 mV. A scratch run
   with the earlier inverter (PMOS 1 um, NMOS 0.5 um) showed bank A raising the threshold again.
   The inverter was put back; the 1.7 pF tap decoupling stays.

Trim
----

Trim reach far below the plan
   The trim bench at typical without mismatch found a reach of 12 to 15 mV with the banks built
   from 2.5 fF and 10 fF units, against the 30 mV of the specification and the 45 mV of the plan;
   the single-slice estimate of 39 mV had not been confirmed by a search. The banks were scaled
   by 2.5 (25.9 fF units), which gives 18.8 mV at typical: the added capacitance also lowers the
   droop of its own well, so the reach grows more slowly than the bank. In the whole flash the
   balanced droop is also smaller than the single-slice bench showed: the wells rise about 40 mV
   above VDD when eval starts (the steering gates couple into them) and fall to about 80 mV below
   VDD before the slice stops itself (steps, typical), about 120 mV in all rather than 150 mV.
   This is open, together with the input-referred latch offset.

Latch mismatch overturns the wells
   On the mismatch seeds of the trim bench (typical) most seeds put one of slices 1, 4 and 7
   more than 400 mV from its threshold, beyond the range searched. A scratch run of seed 2,
   slice 1 showed why: the latch still chose outp with WB 77 mV below WA (vid = -450 mV), and
   needed about 70 mV of well imbalance against it. Both latch outputs rise together to about
   0.5 V when reset ends, where the L = 0.3 um latch NMOS (0.31 V threshold at typical) already
   conduct, so their mismatch counts from the start. This is open; the next steps are to read
   how the kit's mismatch model treats multi-finger devices, and to keep the NMOS off until
   the PMOS have separated the outputs.

Full trim codes beyond the input range
   The CI run of the trim bench on the present slice gave no value on 8 of its 20 seeds at
   typical: with six cmim a bit, code 31 of one bank moved a threshold of slice 1, 4 or 7 more
   than 0.5 V from its ideal value, so the slice decided alike over the whole range searched
   and the bench stopped (trim, typical, schematic). On the other 12 seeds the larger of the two
   reaches of a slice was 82 to 260 mV, against 68 to 84 mV for the smaller, which points to a
   bank at full code taking more well difference than the preamplifier delivers near the end of
   its linear range; the waveforms of such a code were not read. The trim search used codes of
   16 or less on every seed. A full code beyond the
   range is now taken as a reach of at least the range's edge and flagged in the bench's log,
   and the three failing seeds of the first six then gave figures (trim, typical, samples 1 to
   6, scratch run).

Trim step above the residual
   On the 12 seeds that the same CI run finished, the largest step was 3.9 to 5.4 mV and the
   residual after the search 1.0 to 3.5 mV, above 3 mV on 4 seeds: the search can end nearly a
   whole step from the threshold, and the step is set by the 1.05 fF unit of six cmim in series.
   Each bit is now nine cmim in series (0.70 fF unit): on samples 1 to 4 the largest step is 2.7
   to 4.0 mV, the residual 0.8 to 2.8 mV, the reach in the smaller direction 50.0 to 58.6 mV and
   the margin of the untrimmed offset 21.6 to 39.8 mV (trim, typical, schematic, scratch run).
   The trim columns grow by three units, and the slice from 125.9 to 164.1 um in height. The CI
   run that followed finished all 20 seeds at typical: residual 0.8 to 2.9 mV, largest step 2.5
   to 4.8 mV, reach 43.2 to 67.7 mV, but a margin of -0.8 mV on seed 16, whose slice 1 is 55.9 mV
   off with 55.1 mV of reach on that side at code 31 (trim, typical, schematic). The smaller
   unit trades that margin for the residual; a bank whose steps are even over its codes would
   give both, because the first steps of 2.5 to 4.8 mV are far above the 1.4 to 2.2 mV a code
   that the reach averages. With the clock generator widened for the drawn slices' wiring the
   same 20 seeds give a margin of 1.4 to 66.7 mV (seed 16: slice 1 59.5 mV off with 61.0 mV of
   reach), a residual of 0.7 to 2.7 mV, but a largest step of 2.9 to 6.9 mV (trim, typical,
   schematic, CI run).

Trim steps above the residual on the top level's wiring
   The trim bench ran slices 1, 4 and 7 on ideal taps with the inputs straight from 50 ohm, and
   its 20 ps time step moved thresholds by about as much as the margin. On the top level's wire
   estimate, each slice behind its own input switch (benches/lib/three.inc) at 5 ps, the step
   from the code that the search ended on to the next code of its bank reached 3.35 mV (seed 3,
   slice 4, code 1 to 2 of bank A) and the residual 3.09 mV (seed 3, slice 7) on seeds 1 to 6
   (trim, typical, schematic, scratch run; the other seeds were not run). The step from code 1
   to 2 was the largest of a bank because bit 0 and bit 1 shared the 0.3 um switch: an off
   switch leaves its drain junction in series with the chain, which takes relatively more from
   the smaller bit, so bit 1 moved the well difference 2.31 times as far as bit 0 (1.97 against
   4.55 mV; three-slice bench, typical, no mismatch, read after the release). Bit 0's switch is
   now 0.15 um: 2.31 against 4.56 mV, and the steps from code 0 to 4 are 2.31, 2.25, 2.19 and
   2.08 mV of well difference. The bank still compresses at high codes. On all 20 seeds (trim,
   typical, schematic, CI run) the step that the search can leave is 2.07 to 3.34 mV, over 3 mV
   on seeds 3 and 10, and the residual 0.97 to 7.47 mV. The untrimmed offsets on this wiring
   have a sigma of 32.1 mV over the 60 slices (largest 94.1 mV), against 24.3 mV on ideal taps,
   and on seeds 13, 14 and 18 one lies beyond the bank's reach (margin down to -7.5 mV), which
   leaves 3.78, 7.47 and 4.72 mV; so the reach needs to grow with the step held, which the 5-bit
   bank does not give. Open.

Integration from the end of the precharge
   The wells integrate from the rise of evalk, about 50 ps after the precharge ends at typical.
   With rst raised at the start of the precharge as well (pre_go pulling rst_n down), evalk rose
   with evalb at the CLK edge, and the gain from the input to the well difference grew from
   0.81 to 1.11 on slice 4 and from 0.69 to 0.94 on slice 1 (three-slice bench, typical, no
   mismatch), the release coming 6 ps later. The trim weights in well difference fell by about
   a quarter, because a deeper integration takes back more of the release's lift. With seven
   cmim a bit the whole flash gave 0, 71 and 0 wrong steps at typical, slow and fast, but a
   deepest well of 303.4 mV at slow against the 300 mV limit (221 and 248 mV at typical and
   fast; steps, schematic, scratch run); with the droop diode at 11.8 kohm and eight cmim, 76
   wrong and 297.5 mV at slow. At slow the rise of evalk had lifted the wells about 60 mV above
   VDD just after the precharge, a lift that the precharge now absorbs, and the window grew
   from about 185 to 260 ps; the droop resistor at 11.8 rather than 10.5 kohm moved the slow droop
   by 2 %. Not kept.

Trim bits remember their last code
   When a trim switch turns off, the charge of its gate pushes the floating bottom node of its
   chain to about -0.33 V, and the node drifts back through the off switch over many
   conversions. After bit 4 of bank A was turned off the well difference of slice 4 sat 0.75 mV
   from its settled value and was still 0.52 mV off nine conversions later, a time constant of
   about 25 conversions; for bit 0 it was 0.15 mV (three-slice bench, typical, no mismatch,
   codes held from the start against a code changed once). The trim bench changes codes every
   conversion and holds a change for one conversion, so its readings carry some of this: on
   seed 3, slice 7 the search ended on code 8 of bank B with a residual of 3.09 mV though the
   threshold at code 9 was still 0.55 mV above the target, so code 9 should have been kept (trim,
   typical, schematic, scratch run), and on slice 4 without mismatch the steps from code 0 to 1
   read 1.8 and 2.5 mV in the two banks, against 2.1 mV in both from a slow ramp with the code
   held (scratch ramp, 0.1 mV a conversion). Open: the trim logic is to hold each trial code for
   its majority count, and the bottom nodes need a defined level when off.

Trim bench time step
   Without mismatch the largest step measured 2.99, 3.03, 3.03 and 3.09 mV and the reach of
   slice 4 60.5, 60.7, 63.0 and 63.5 mV at 20, 10, 5 and 2.5 ps (trim, typical, schematic,
   scratch runs); at 1.25 ps the bench ran past its 30 minutes. On seeds 1 and 2 the trimmed
   thresholds moved by 0.06 to 0.13 mV between 5 and 2.5 ps, and one seed took 12 against
   22 min. The bench runs at 5 ps; halving it still moves a trimmed threshold by up to 0.13 mV,
   over the 0.1 mV aimed at. A tighter truncation tolerance at 20 ps (trtol = 1) gave a reach
   of 62.0 mV, short of the finer steps.

Trim at slow with the earlier release
   With the latch released about 54 ps earlier at slow, 14 of the 20 trim runs at slow go on
   for 364 to 470 s instead of stopping after about 30 s, and 8 of them give figures, all of
   which miss: a smaller reach of -38.6 to 34.6 mV and a residual of 4.0 to 60.0 mV, with the
   largest untrimmed offsets on round values, 12.0 to 112.0 mV (trim, slow, schematic, CI run).
   The slow latch, which carries the decision before into decisions near a threshold, is the
   likely cause; those runs were not read on their waveforms. Open with the slow corner.

Slice layout
------------

Each failure below was met while the slice layout was drawn (make layout, make drc, make lvs).

TopMetal1 across a MIM edge (MIM.e)
   The first series link ran TopMetal1 from a top plate out over the edge of its MIM to a TopVia1
   in the gap. The kit's deck keeps TopMetal1 0.6 um clear of every MIM edge, so a top plate can
   only be reached from above. Links and the well bus now go up through TopVia2 to TopMetal2 and
   come down on a TopMetal1 pad in the gap.

TopMetal1 pad too close to the next plate (TM1.b)
   With a row pitch of 7.5 um the link pad sat 0.62 um from the top plate of the unit above,
   under the 1.64 um of TM1.b. The row pitch is now 9 um, which leaves 1.64 um on both sides of
   the pad.

Small Metal1 on narrow devices (M1.d)
   The kit's generator draws 0.078 um2 of Metal1 on the source and drain of a single finger of
   0.4 um or less, under the 0.09 um2 minimum. The script adds Metal1 on the outer side of each
   contact. A first patch grown downward came 0.1 um from the tap strip (M1.b).

Tap strip through a taller PMOS (Cnt.b, CntB)
   The upside-down PMOS row was aligned at its lower edge, so the tap strip on top cut through the
   1.5 um output buffer PMOS. Upside-down rows are now aligned at their top.

Two vias of one net side by side (V3.b, M3.b, M4.b)
   Pins of one net on both sides of the routing channel took Metal4 spots 0.37 um apart, each with
   its own via on the track. The second pin now shares the first one's via and is bridged to it on
   Metal4.

Dummy capacitors in LVS
   The trim dummies (both plates on vss) came out of extraction as one extra cap_cmim, because
   netgen keeps shorted devices. Our own LVS drops every device whose terminals sit on one net, as
   sign-off does.

Ideal elements in the schematic
   Sign-off's LVS refuses the slice netlist because it still holds the estimated well and output
   capacitances (cparasitic). They are to leave the schematic once the extracted slice is
   simulated.

Floating well joined to the vdd well
   Each n-well of the upper row was drawn 2 um beyond its devices, so the well of the latch PMOS
   overlapped the vdd well beside it and LVS found wa on vdd. Wells of different nets now stay
   1.8 um apart (NW.b1), which sets the extra gap where the well net changes along a row.

Free PMOS sources routed through the device
   A source of the upside-down PMOS row that is not on the tap strip sits on the far side of the
   device. Its Metal2 line down to the channel crossed the device's own drains and shorted outp,
   outn and ps (extraction: ports electrically shorted). Such pins now go on Metal4.

Both well lines across the axis
   The TopMetal2 line from each well stack to its bank took its end from the wrong entry of the
   bank's result, so both lines crossed the slice axis and LVS found wa and wb as one net.

Well stacks too close (TM2.b)
   The well stacks, free to move by 0.6 um, settled 1.8 um apart on TopMetal2 (2 um needed). They
   now sit at exactly 2 um either side of the axis.

vdd in two pieces
   Sign-off's LVS needs every port in one piece of metal (vss is joined through the substrate).
   The vdd of the core and of the readout were separate, so a line now comes down the axis from
   the core's vdd track onto a tab of the readout's tap strip.

Size errors hidden by netgen's last line
   netgen ends with "Circuits match uniquely" even when device sizes differ, reporting the sizes
   only above it. make lvs now also fails on property and port errors.

rppd lost when the GDS is read back
   A scratch layout with one rppd (1 x 21.5 um) written by Magic passed the kit's deck, but Magic
   extracted no device from it: its GDS input takes a resistor only where EXTBlock covers the
   body, and its GDS output writes no EXTBlock. make layout now adds EXTBlock over the body and
   heads of every rppd, grown by 0.18 um as Magic's own output rule would, after which the same
   layout extracts as rppd w=1u l=21.5u and stays DRC clean.

Generator cells sharing one name
   Magic names a generated cell by a short hash of its parameters. In the redrawn slice the
   precharge PMOS (2 um fingers, nf = 8) and the reset PMOS (3 um, nf = 4) hashed to one name, as
   did the header and the release driver, so the second call redrew the first one's cell. The
   gate pad lines, placed from the first cell's labels, then crossed the drains of the redrawn
   cell and LVS found pd, preb, vdd, wa and wb on one net. The layout script now works out the
   name before each call and adds a spare parameter when it is taken by another size.

Resistor heads stacked inside the channel
   The first placement stood the preamplifier loads upright beside the rows. Their head stacks
   landed in the channel, on the Metal3 tracks of other nets that ran past them. The four rppd
   now lie in a row under the core, and their heads reach the channel on Metal4 like the NMOS row.
   Their pins are served first, each at the spot farthest from the gate pads of other nets, since
   the degeneration resistors are too short to offer a wide choice.

Series link pad too close on a small unit (TM1.b)
   The link pad above a trim unit was placed from the unit's own top plate. A 2 um unit's plate
   is smaller than the 1.9 um TopVia2 pad over it, so the pad came 1.49 um from that pad. The link
   now starts from whichever of the two is larger, and the well bus is raised 0.3 um above the
   top link of the dummy column (TM2.b).

Gate pad stepping onto the next drain bar (M2.b)
   A gate pad may move 0.25 um outward to find a free spot, and its Metal2 extension then came
   0.1 um from the drain bar of the device beside it. Devices in a row are now 1.6 um apart.

Readout channel short of two tracks
   The readout counted only nets used twice in its own rows, so outp and outn, which come from the
   core, had no room. The top track sat under the PMOS gate pads (M2.b). Nets from beyond the
   block are now counted too.

Free PMOS sources of the readout routed through the device
   The interface now has PMOS whose sources are not on the tap strip (kpt and knt). The readout
   row still brought such sources down on Metal2, across the device's own drain, and LVS found kp
   on kpt and kn on knt. The readout now sends them on Metal4 as the core does.

Extracted slice decides one way only
   On the extracted slice at typical (recov of signoff/slice.toml, slices 1, 4 and 7 on ideal
   phases) every THERM stays high over the whole threshold search. With vid = 0 on slice 7 the
   preamplifier and well stage respond as on the schematic (on 0.2 V above op, wb 0.1 V below wa
   before release), yet outn falls in every conversion. The schematic of the same bench finds all
   three thresholds within 2 mV of their ideal values. Two scratch runs of the same transient
   narrow it down. With the drawn devices but none of the extracted capacitances, slice 7 decides
   correctly (THERM7 low, THERM1 high). With the capacitances kept and the drawn drain and source
   junctions replaced by the model's own estimates, outn still falls. The wiring capacitance is
   therefore the cause. It is out of balance: 55.5 fF in all on wa against 45.6 fF on wb, and
   7.1 fF from wa to outp against 3.4 fF from wb to outn. The fix, balanced routing of the wells
   and latch outputs, came with the redrawn slice (below).

Redrawn slice: well and output wiring out of balance
   The slice was redrawn for the latch at VSS under a shared header, with the wells, their PMOS
   and the latch outputs mirrored about the slice axis. Each of wa, wb, outp and outn keeps to
   its own half on one Metal3 track, shared with its mirror image, and a pin on the other half
   joins it below the core. The first drawing still gave wa 75.25 against wb 77.29 fF and outp
   101.94 against outn 104.50 fF (sign-off's extraction, summed over every capacitor of the
   net). The tracks next to the shared ones belonged to other nets that ran further on one side
   than on the other, such as pt beside outn_l (5.1 fF against 0.7 fF on the outp side). The
   four shared tracks now lie at the bottom of the channel, under a shield track tied to vdd
   that spans the channel, which gave wa 76.67 against 77.61 fF and outp 98.80 against 98.91 fF.

Channel spots picked from the left on both halves
   Spots were handed out left to right over the whole row, each pin taking the leftmost free
   one, so pins on the right half moved towards the axis while their mirror images moved away
   from it. The right half now picks its spots as the mirror image of the left: wa 77.89 against
   wb 78.05 fF and outp 99.22 against outn 99.57 fF (make balance).

Forced track order against the through pins
   With the shared tracks forced to the bottom, three pins coming down through the PMOS row
   landed within 0.65 um of lower pins of other nets, which would have put two Metal4 lines on
   one spot (the equaliser source beside the vdd line up the axis, the wa well tap beside a
   well-stage tail pin, the wb well tap beside a pin of op). A through pin of a bottom net now
   keeps clear of every pin of the other row whose net lies above it, the PMOS row starts 1 um
   from the axis, and a well tap may take its pin anywhere along 1.1 um of its strip.

Axis lines one rounding step too close
   The lines up the slice axis sit exactly 0.65 um apart, the pitch of the channel spots. The
   spacing test read 0.6499 um for two of them, and a fixed spot at 0.7 um snapped to a value
   just past its own range, so the script found no spot for it. Both tests now allow for the
   rounding.

Shared spot missed by the search grid
   The source of a well-pair half could not share the spot of the degeneration resistor of the
   same net, because the search steps by 0.05 um from the end of the range and stepped past it,
   and every other spot lay within 0.65 um of it. A pin now tries the spots of its own net in
   the row first.

Notches in the joins across the axis (M5.b, TM1.b)
   Each join across the axis runs on Metal5 to a TopVia1 on the axis and on TopMetal1 beyond it.
   A 0.3 um Metal5 line between a 0.4 um via pad and a 0.62 um TopVia1 pad, and a 1.64 um
   TopMetal1 line beside a 1.66 um pad, left notches under the minimum spacing. Each line is now
   as wide as its pads.

Well wiring as large as the wells
   The drawing made for the well cmim put 78 fF of wiring on each of wa and wb and 17.9 fF
   between them. Each well ran on a track across its whole half of the channel, beside the track
   of the other well's second name, and both reached their banks below the core on lines up the
   axis. Without the cmim a well holds about 75 fF of its own, so this wiring would have halved
   the droop and the gain of the well stage in the extracted slice. We now draw the well pair
   whole on its own well's side and the equaliser on the axis, so neither well has a pin on the
   other half. The bank of each well sits under that well's devices and is reached straight down
   from the well-pair drain, each well takes the top track over an empty track and the vdd track,
   and nets that lie apart share channel tracks, which made the core channel 22 tracks high
   instead of 36. make balance gives wa 28.26 fF and wb 28.48 fF, with 0.70 fF between them.

Latch outputs over their wiring target
   After the redraw of the wells outp and outn still carried 88 fF each, 32.9 fF of it between
   them. Their tracks lay side by side, and the drain lines of the latch PMOS came down the whole
   channel beside the gate lines of the other output. The mirror names outn_l and outp_r now run
   near the top of the channel and outp and outn at the bottom, each beside an empty track, a
   drain line takes the spot in the middle of its drain bar, and the axis lines of the two names
   are 1.3 um apart. make balance gives 65.79 fF on outp and 65.86 fF on outn, with 11.19 fF
   between them. About 30 fF of each lies within the latch devices as drawn, and the channel will
   not get much lower while 14 nets of both halves pass under the latch.

Channel spot beside a resistor head (M2.b)
   A spot picked on the Metal2 bar of a degeneration resistor came 0.12 um from the head's own
   Metal2, where 0.21 um is needed, once at the end of a 0.4 um extension and once at the edge of
   a via pad. A spot is now picked only on the bar and at least 0.6 um from the head.

Well line across a latch source line
   With wa forced onto the top track, its line up from the well-pair drain met a source line of a
   latch PMOS coming down through the PMOS row (the script stopped: track of wa must lie below
   that of ps). Lines through the upper row now keep clear of every lower pin of a net whose track
   is forced to the top.

Planted fault no longer applying
   The trim gap now counts from the readout, and its new comment sat in the context of the planted
   trim pitch fault, so patch rejected the hunk and the fault check failed. The context line of
   the patch was brought in line with the script.

Drain nodes of the well pair on unequal tracks
   With the drain switches XCA and XCB added between the well pair and the wells, the new nodes
   da and db each took a track of their own, and the channel gave them different neighbours. da
   carried 10.47 fF and db 8.80 fF, with 3.69 fF from da to wa but 2.84 fF from db to wb
   (sign-off's extraction as written by make balance). da and db now share one track as mirror
   images, as the wells do. That gives 10.47 and 10.98 fF, 3.69 fF from each to its own well, and
   28.93 fF on wa against 29.17 fF on wb, with 0.70 fF between the wells.

Local eval held down by rstb
   A transient of the extracted slice (typical) showed evalk held near 0.3 V, so the wells never
   integrated. evalk rises as rstb falls, and its Metal3 track lay between those of rstb and
   nbias over most of the channel. Sign-off's extraction (make balance) gave 16.0 fF from evalk
   to rstb, 13.8 fF to nbias, 3.4 fF to wts and 2.2 fF to e1, and the evalk swing also kicked the
   preamplifier bias. evalk now runs low in the channel between two vss tracks, nbias and wbias
   lie above it under a third, and rstb runs near the top between two more. evalk takes the
   middle of its drain bars, because its leftmost spot lay 0.65 um from the rstb gate pad of the
   same NOR device. The shields rise from both ends of the core's tap strip, which made the slice
   196.1 x 116.6 um instead of 188.6 x 113.1 um. The same extraction now gives 0.87 fF from evalk
   to rstb, 0.40 fF to nbias, 0.04 fF to wbias, 2.3 fF to wts and 2.2 fF to e1. The largest
   couplings from the switching nets onto nbias, wbias, op, on, wa and wb are listed below,
   before and after, both with the reset inverter at 6 and 4 um.

   ================  ========  =======
   Nets              Before    After
   ================  ========  =======
   evalk to nbias    13.83 fF  0.40 fF
   rstb to op        2.31 fF   0.00 fF
   outn to wa        2.21 fF   2.21 fF
   outp to wb        2.21 fF   2.21 fF
   rstb to nbias     1.91 fF   0.22 fF
   outp to wa        1.52 fF   1.53 fF
   outn to wb        1.52 fF   1.53 fF
   preb to wa        1.10 fF   1.10 fF
   evalk to wa       1.43 fF   1.03 fF
   ================  ========  =======

   wa and wb stay at 29.65 and 29.81 fF and outp and outn at 70.02 and 70.09 fF.

Drain equaliser gate beside one latch output
   The drain equaliser XEQD sits on the axis under the lines of outp, outn and their mirror names.
   In the first drawing its gate line eq rose on the left only, 0.65 um from the line of outn_l, and
   make balance failed with 73.70 fF on outp against 75.25 fF on outn (2.08 %), 2.12 fF of it from
   eq to outn against 0.32 fF to outp. eq now crosses the axis on Metal3 midway between the drain
   and source bars of XEQD and rises on both sides, 1.95 um outside the axis lines, and da and db
   rise one spot outside them. make balance gives 74.04 fF on outp and 74.05 fF on outn.

Equaliser lines beside the preamplifier outputs
   As free nets, eqb, eq and preb (which now reaches the gate logic at the left end) took the tracks
   next to op and on. Sign-off's extraction (make balance) gave 15.4 fF from preb to on and 3.3 fF
   from eqb to op, and 47.0 fF on op against 58.2 fF on on. The three lines now take the tracks under
   the rstb shields, which leaves op and on with the neighbours they had before: 46.9 fF on op and
   52.6 fF on on, 1.1 and 1.2 fF of it from eqb.

pd beside one preamplifier output
   As a free net, pd took the track above on and ran beside it for about 100 um. Sign-off's
   extraction (make balance) gave 13.1 fF from pd to on against 2.0 fF to op, and 46.9 fF on op
   against 52.6 fF on on. A scratch transient (typical) with 12.7 fF added to on alone moved the
   threshold by about 9 mV and raised the memory of the conversion before, because the common-mode
   steps on op and on at the equaliser release and at evaluation became a differential step. op and
   on now take tracks of their own with pt between them and a vss track outside each, and pd moved
   away from both.

Drain lines of on longer than those of op
   With op, pt and on between vss tracks, op carried 51.4 fF and on 52.9 fF (2.8 %, make balance).
   on lies 1.4 um above op, so each of its drain lines from the NMOS row ran that much further beside
   the gate lines of vip and refn, the tail lines and da and db, which rose past both to tracks
   above. The input lines, si and sr, da and db and pd now take tracks below op, so op and on run
   beside them for the same length: 54.09 fF on op and 54.36 fF on on (0.51 %). Below op the gate
   line of vip, which spans the two outer halves of its pair, ran 9.8 um beside a vss track against
   3.3 um for vin, and gave 7.71 fF on vip against 6.96 fF on vin. vin and refn now run as far as
   vip and refp, and the two input lines lie between two vss tracks: 9.11 and 8.92 fF.

Local control nets too weak for their wiring
   With the equalisers drawn, the threshold search of the extracted slice (recov of
   signoff/slice.toml, typical) found slice 1 beyond -90 mV. The extraction put 48 fF of wiring
   on evalk (35 fF of it to the vss shields), 61 fF on rstb, 56 fF on rloc, 48 fF on eqb and
   37 fF on eq, and evalk rose to 0.40 V only, so the wells hardly integrated. A scratch transient
   of the schematic with these capacitances added (slices 1, 4 and 7, typical) gave the same
   picture, with evalk at 0.57 V. Three changes were tried on that transient:

   - local eval NOR at 16 um (PMOS) and 4 um (NMOS), rloc gate at 12 and 16 um, equaliser logic
     at 2, 3, 2 and 1 um, reset inverter at 12 and 8 um: typical integrates again (evalk 0.98 V,
     a window of 100 ps);
   - evalk as an inverter of rstb, without evalb: typical works, but at slow evalk peaked at
     0.14 V, because rst, loaded by the larger reset inverter, only reached 0.86 V;
   - the first change with the reset inverter at its old size and the clock generator's rst
     driver doubled: evalk 1.22 V, a window of 0.234 to 0.445 ns and 187 mV of droop at typical,
     202 mV at fast, but 348 mV of droop at slow, where the latch was released 0.649 ns after the
     edge.

   The schematic took the gate sizes of the last change, with the rst driver at its old size,
   because doubling it raised the power at typical by 0.45 mW (conv, schematic). On the schematic
   (recov, typical) recovery came at 0.999 ns with 194 mV of droop, but the wells fell too far at
   slow and the slice leaked more in PD, so the gates went back to their sizes (see Wells below
   VDD - 300 mV at slow after the local gates grew).
   In the layout drawn for those sizes the eval PMOS were eight 2 um fingers and evalk had an
   empty track either side inside its shields, which left 37.8 fF on it. A scratch transient of the extraction (slices 1,
   4 and 7 on ideal phases, typical) gives evalk a peak of 1.24 V, above 0.6 V for 195 ps of each
   cycle, starting 40 ps later than on the schematic.

rstb across the width of the core
   The eval NOR and the equaliser gates sat at the left end and the reset inverter at the right, so
   rstb ran the width of the core between its two vss tracks and carried 61.3 fF, 45.7 fF of it
   against vss. All the local logic now sits at the right end, and rstb carries 30.4 fF.

Equaliser release late on the extraction
   With the new sizes and the local logic at the right end, a scratch transient of the extraction
   (typical) showed eqb rising about 150 ps later than on the schematic after the precharge began,
   and eq still at 0.24 V when evalk rose, so XEQD kept da and db shorted into the integration. eqb
   lay beside preb, which falls as eqb must rise (15.6 fF between them), and beside the header node
   ps (10.5 fF). eq lay beside preb (13.6 fF), which rises at the end of the precharge as eq must
   fall, and beside a vss track. eqb and eq now have empty tracks either side and the equaliser
   gates come first at the right end. eqb went from 50.5 to 32.4 fF and eq from 41.3 to 31.1 fF,
   and eq is below 0.05 V about 80 ps before evalk reaches 0.6 V.

Well difference too small on the extraction
   With evalk and the equalisers in time, the extracted slice still integrates a far smaller well
   difference than the schematic. Slice 1 held 100 mV above its ideal threshold ended the
   integration with 12 mV between wa and wb, against 101 mV on the schematic (scratch transient,
   typical). The same transient on the extraction with some capacitors removed gave 44 mV without
   those on da and db (19.3 fF each), 20 mV without those on op and on (55.8 fF each), 61 mV
   without all four and 72 mV without any. An empty track between op, on and their vss tracks and
   one between da and pd took op and on to 47.7 fF and da and db to 17.2 fF, which gives 17 mV.
   The latch outputs then separate 0.75 to 0.8 ns after the CLK edge, as w opens (0.76 ns), where
   the schematic's have separated by 0.65 ns. Slice 4 at +20 mV was read as 0. The recovery bench
   on the extraction finds no threshold for slice 1 at typical, reading it below its threshold up to
   -90 mV. The fix is not made yet. da, db, op and on need much shorter lines, which means a new
   floorplan for the preamplifier pairs and the well pair, or the well stage needs more gain.

   Further scratch transients of the same extraction and stimulus (slice 1 held 90 mV above its
   threshold, typical, the well difference at the end of the integration) narrowed it down:

   ================================================  ===========  ==========
   Change to the extraction                          wa - wb      Well droop
   ================================================  ===========  ==========
   none                                              -15.5 mV     57 mV
   drains pulled up to eq minus a threshold          +3.5 mV      11 mV
   drain short held until evalk rises                -16.1 mV     53 mV
   both of the above                                 +0.7 mV      -9 mV
   well-stage tail twice as wide                     -26.6 mV     86 mV
   well-stage tail three times as wide               -32.0 mV     106 mV
   schematic                                         -93.3 mV     188 mV
   ================================================  ===========  ==========

   The drains start 15 to 30 mV apart, with the sign of the decision before, because the latch
   outputs couple 2.1 fF into the drain line beside them and are reset as the drain short opens.
   Holding the short until evalk rises removes that start difference but not the loss, so the
   loss is in the integration itself. The preamplifier difference is 82 to 98 mV during the
   integration on the extraction against 114 to 141 mV on the schematic, because op and on settle
   with about 300 ps after the equaliser opens, and the wells discharge about a third as far as on
   the schematic for the same tail. A three times wider tail brings the droop back only on the
   extraction. The schematic carries none of that wiring, so its droop would pass 300 mV with the
   same tail. The whole flash on this extraction (recov of signoff/mazrik.toml with the slice's
   layout key added in a scratch configuration, typical) stops at the same threshold search. The
   fix needs op, on, da and db shortened in a new floorplan, with the tail then sized on the
   extraction. signoff/mazrik.toml keeps the schematic slice until then.

Benches
-------

Conversion bench past its time-out
   In the CI run that first carried the 5 ps trim runs, the conv bench at typical (ramp, steps at
   typical and power) had not finished after its 40 minutes, with the trim runs and two budget
   runs of this project filling the 8 cores for its first 50 minutes, and the run ended SIGNOFF
   FAIL on those three rows with no value. Its time-out is now 60 minutes; CI was not run again.

Late fallback of the threshold searches
   The bisection noticed a threshold outside its first window only once the bracket had closed
   onto the window's edge, and then bisected the whole range of 0.5 V on either side. Such a
   threshold cost 23 decisions against 9 inside a 32 mV window. The trim bench also placed the
   windows of the full codes around the ideal threshold instead of the untrimmed one, so an offset
   of more than a few millivolts sent them to the wide range as well. A mismatch sample with
   offsets up to 49 mV took 240 conversions (trim, typical, sample 2, schematic). An edge not yet
   decided is now decided once the bracket is a quarter of its window, and beyond it the bracket
   doubles toward the wide limit, which takes 13 to 19 decisions for a threshold 20 to 450 mV
   outside a 32 mV window. The full codes are searched from the untrimmed threshold and the step
   windows scale with the bank's mean step. The same sample now takes 174 conversions, and two
   samples take 566 s of CPU time against 993 s (trim, typical, samples 1 and 2, schematic).

Looser time-step tolerance moved the trim thresholds
   With trtol doubled to 14 the trim bench needed about 14 % less CPU time for each simulated
   nanosecond, but its untrimmed thresholds moved by up to 1.1 mV and the steps at codes 1, 15
   and 16 by up to 2 mV (trim, typical, sample 1, schematic). The default is kept. KLU saved
   nothing, because device evaluation takes 40 s of the 44 s of a 16-conversion run of the trim
   block, and a 100 ps step limit made a 22 ns run of the whole flash 15 % slower with more
   rejected steps (both typical, scratch decks).

Step thresholds that depend on the order of the searches
   The same mismatch sample searched in a new order of jobs gave the untrimmed and trimmed
   thresholds within 0.05 mV and the reaches within their 0.5 mV resolution, but the threshold of
   slice 1 at code 1 of bank A moved by 0.32 mV (trim, typical, sample 2, schematic). A setting
   held for one conversion still leaves the decision dependent on the setting two conversions
   earlier, so step_mv is good to about 0.3 mV, not to the 0.1 mV of its search.

Points planned ahead moved the full-code thresholds
   A trim bench that ran each search in consecutive conversions, planning the next point while a
   decision was still in flight, took 200 s of CPU time a sample against 283 s. The decisions then
   followed another input at the same setting instead of the same input held, and the reach of
   slice 1 moved by 0.8 mV up and 1.5 mV down, beyond the 0.5 mV resolution, with residuals
   moving by up to 0.15 mV (trim, typical, samples 1 and 2, schematic). The slices still carry
   the previous input into a decision, so the held conversion stays and the change was dropped.

Threshold searches restarted from the operating point
   The wake and recovery benches ran a new transient, with its operating point and warm-up, for
   every decision of their threshold searches. Both now decide in one transient, with the
   conversions streamed as in the trim bench. The wake bench keeps the order of its conversions:
   each round holds the input of slice 1 for one conversion and then decides slices 1, 4 and 7 in
   turn. On slices 1, 4 and 7 alone (recov of signoff/slice.toml, typical, schematic) the
   thresholds, recovery times and well droop came out unchanged, in 67 s of CPU time against
   103 s. On the whole flash the slices read 0 at the top of their search ranges on the present
   netlist (wake and recov, typical, schematic), so both versions stop with a threshold outside
   the range. Their decisions agree for as far as both searches went.

make sim without the droop block
   The short ramp of benches/sim.toml listed the cells of the whole flash from before the droop
   block existed, so ngspice stopped on an unknown subcircuit and `make sim` wrote no plot. Its
   cell list now names mazrik_droop as well.

Decisions read while the flash was still waking up
   The block and three-slice benches start in power-down and released it 1 ns before the first
   CLK edge, then read their first decision two conversions later. The ladder taps and the bias
   then still moved by several millivolts (tap 4 was 0.7 mV off 7 ns after the release,
   typical), and the recovery bench's threshold search took its first decision on that and
   returned the same offset of +0.03 mV for slices 1, 4 and 7 both before and after the first
   preamplifier short, where six conversions of warm-up found -0.21 mV. The benches now warm up
   for six conversions.

make crossings without the droop block
   benches/crossings.toml still listed the cells from before the droop block existed, so pdn
   stopped on an unknown subcircuit (mazrik_droop) at fast_hot_low. kick and recov instantiate
   the droop block too. Its library and the recov cell list now name mazrik_droop, as
   signoff/mazrik.toml does.

Failed crossing runs dropped from the document
   scripts/crossings.tcl kept a failed run's message as a figure named error. The row was then
   left out of doc/crossings.rst, because it had neither a limit nor a unit, while the other
   cases of the same bench were each counted as a missing value. A failed or absent run is now
   shown in a run row, counted once, and its message is listed under the table.

PSP parameters altered during a stopped transient
   ngspice stores a new factuo, delvto or length of a PSP instance given by alter while a transient
   is stopped, but the resumed transient kept the old current; only a new analysis took the value
   (scratch deck, one NMOS, typical). The offset budget therefore does not alter devices. Each draw
   is a copy of the device carrying that draw, driven at the device's terminal voltages, whose
   current difference is added to the device through a control source, so every draw of a corner
   runs in one transient.

Stream plans longer than alter takes
   The reworked offset budget planned every probe of a batch at once, about 280 conversions, so
   the PWL vector of each input and draw source ran to some 1100 words. ngspice refused every such
   alter with "too many args" and kept the old stimulus (budget, typical and slow, schematic). The
   input read-back would have caught it only after the whole batch had been simulated, and the
   draw sources have no read-back. A refused alter now fails the run at once, and the budget bench
   plans and runs its probes 40 at a time.

Offset probes at slow without a linear instant
   The budget bench sampled the latch difference of each probe up to 50 ps past the next edge. At
   slow the latch still regenerates 1.3 ns after the edge, and its last linear instant, about
   1.1 ns, lies after the next probe's draw starts to be applied at 0.98 ns. The window now ends
   at 0.98 ns. With that window the probe at the nominal threshold of slice 1 grew to only about
   0.15 mV, less than the -0.28 mV left at the window's start by the reset of the conversion
   before. The shift was read no later than the largest size of any probe, so no instant was left
   and the bench stopped (budget, slow, schematic, with the 0.13 um latch header). Only the two
   calibration probes, which grow to 11 mV by then, now mark the start of the reset.

Offset probes at slow that followed the probe before
   With the latch and preamplifier headers at L = 0.2 um the budget bench stopped again at slow,
   because the calibration probes of slice 1 no longer bracketed the nominal one. On slice 7 the
   conversion 20 mV above the threshold ahead of each probe reached 40 to 270 mV of latch
   difference 0.98 ns after its edge when the probe before it had decided 1, and 500 to 730 mV
   when it had decided 0, so the probes alternated in sign (budget, slow, schematic). With that
   conversion 200 mV above, it decided alike every time, but the probes of all three slices still
   moved together by up to 60 mV of latch difference, some 3 mV of input, because a probe at the
   threshold is still unresolved at the next edge and upsets the conversion after it. Each probe
   and each decision of the nominal search now follows two conversions 200 mV above. Ahead of
   the first six probes the second of them reached 1033 to 1038 mV on slice 1, and the
   calibration probes of slice 1 gave +9.3 and -11.7 mV of latch difference about the nominal
   one at -0.5 mV (budget, slow, schematic, two conversions ahead). At typical the 200 mV
   history moved the nominal thresholds by -9.5, -8.3 and -5.6 mV and the total sigma from 17.5,
   14.9 and 17.5 mV to 18.4, 15.4 and 17.9 mV on slices 1, 4 and 7, against the 20 mV one
   (budget, typical, schematic, one conversion ahead).

Offset probes at slow on the present slice
   With the local gates and the latch header at their present sizes the budget bench ran its
   first batch of draws at slow, then stopped in the second, where the draws that had moved a
   threshold by more than 1 mV are taken again at a smaller share: for one of them no instant was
   left where the latch difference was linear and its gain from the input at least 2 (budget,
   slow, schematic). It stopped alike with nine cmim a trim bit. The run was not analysed
   further. With the clock generator widened for the drawn slices' wiring, which releases the
   latch about 54 ps earlier at slow, the slow run completes and gives 30.0, 23.0 and 40.1 mV
   on slices 1, 4 and 7, and the typical one 24.2, 20.2 and 23.7 mV (budget, schematic).
