Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan,
and a second reading of the plan followed. Each case below is one that held for the plan. The
last column names the bench or test of this project that covers it; a row of the sign-off
configuration is named as ``bench.figure``. Rows not met yet are on the pending list
(signoff/pending) with their measured figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The smallest cmim drawn by the kit's generator is 2 x 2 um (6.3 fF). With a 150 fF well
       one such unit moves the threshold by about 7 mV, and a truncating search leaves up to one
       step against a 3 mV residual.
     - serious
     - The bank LSB is four 4.1 x 4.1 um units in series (6.5 fF) and bit 1 two of them; bits
       2 to 4 are one, two and four units, so each bank is binary and monotonic. The mean step
       is 0.74 mV (trim, typical, no mismatch), but the reach is only 19 mV (doc/failures.rst).
     - ``trim.step_mv`` and ``trim.residual_mv`` on slices 1, 4 and 7, typical and slow
   * - R2
     - A slice that keeps steering for the whole EVAL puts up to 1.9 I_T into one well on slices
       1 and 7 at full scale, which falls more than 300 mV, worse at fast with a higher bias
       current.
     - serious
     - Each slice stops steering once its latch has left reset and decided (local eval is
       NOR(outp, outn, evalb)); EVAL ends on the CLK falling edge. The deepest of all fourteen
       wells in steps is 181, 209 and 195 mV at typical, slow and fast (steps, schematic).
     - ``recov.well_droop_mv`` (slices 1, 4, 7) and ``steps.well_droop_mv`` (all fourteen wells)
       at every corner
   * - R3
     - At ss, -20 C the droop and the gain ahead of the latch shrink while the latch offset grows
       at the input, so a seed can fall outside the trim reach.
     - serious
     - Open. The latch offset counts about 14 times at the input, not 6. The trim bench finds
       untrimmed offsets of 47 to 150 mV on its seeds against a reach of about 19 mV
       (doc/failures.rst); the rows are on the pending list.
     - ``trim.range_mv`` and ``trim.untrimmed_margin_mv``, 20 seeds at typical and slow
   * - R4
     - Input pairs at L = 0.13 um leave 40 to 90 mV for the tail at ss, -20 C.
     - serious
     - Pairs at L = 0.5 um (threshold near 0.3 V), tails at L = 1 um.
     - ``steps.errors`` at slow, ``conv.ramp_errors`` at typical
   * - R5
     - At gm/Id 12 the slope of a pair at 150 mV is half its slope at zero, so slices 1 and 7
       have twice the step and offset of slice 4, which a bench on slice 4 alone hides.
     - serious
     - Pairs biased at about 0.2 V of overdrive (W/L 6.4 at L = 0.5 um); trim and recovery
       benches run slices 1, 4 and 7.
     - ``trim`` and ``recov`` on slices 1, 4 and 7
   * - R6
     - A reset that shorts the latch outputs holds both inverters at their trip point and draws
       about 0.3 mA a slice.
     - serious
     - The outputs are reset to VSS with a PMOS header open above the latch, so reset draws no
       crowbar current.
     - ``conv.power_mw`` with the power of each block printed
   * - R7
     - The clock load is about 1.5 pF, so clock power is near 1.7 mW rather than 0.5 mW.
     - minor
     - Clock power taken from the clock generator's own supply pin in the whole-flash run.
     - ``conv.clkgen_mw``
   * - R8
     - All fourteen reference gates kick the ladder on the same edge; the transfer resistance
       into the middle tap is about 1 kohm plus the reference sources, four times the first
       estimate.
     - serious
     - Steering cascodes between the pairs and the wells, and 1.7 pF of tap decoupling, the most
       that wake-up allows. The cascodes left both steering switches nearly off when local eval
       ended (2.84 mV at typical, doc/failures.rst). The static preamplifier of revision 3 now
       isolates the taps: 0.30, 0.26 and 0.36 mV at typical, slow and fast in the steady state
       (kick, schematic).
     - ``kick.tap_mv`` with seven slices on the ladder
   * - R9
     - A PD switch at each ladder end adds a gain error on slices 1 and 7, and an NMOS at VREFN
       barely conducts at slow.
     - serious
     - One PMOS switch at the VREFP end, its body at VREFP, its typical resistance taken from
       the top segment.
     - ``conv.tap1_error_mv`` to ``conv.tap7_error_mv``; ``steps.errors`` at every corner
   * - R10
     - At slow a 1 mV input after 200 mV resolves at about 1.14 ns and is valid only after the
       next edge; the plan did not say from which instant the figure counts.
     - serious
     - The figure counts from the CLK rising edge that starts the comparison to the THERM level
       that stays valid through the capture edge. 0.965 ns at typical and 0.851 ns at fast (recov,
       schematic); open at slow, where the regeneration time constant is about 60 ps against
       35 ps and the slices do not resolve 1 mV (doc/failures.rst).
     - ``recov.valid_ns`` on slices 1, 4 and 7 at every corner
   * - R11
     - nbias drives fourteen tail gates, about 1.3 pF; a 0.1 mW bias slews it in 10 ns or more
       at slow.
     - serious
     - A wake-up boost drives nbias on PD release and is cut at 0.8 of the core's present
       current; the wake input sits 2 mV beyond each slice's own threshold. With fourteen tail
       units of w=8u l=1u ng=8 and 161 fF of wiring on nbias it settles in 7.1 ns at typical,
       8.3 ns at slow and 6.3 ns at fast (bias, schematic); the first correct conversion comes
       4.7 ns after release at typical and fast (wake, schematic).
     - ``bias.settle_ns``, ``bias.started``, ``wake.first_ns``
   * - R12
     - In PD floating interface nodes drift at ff, 100 C until the static inverters draw tens of
       uA and both readout inputs assert.
     - serious
     - The clock generator holds every phase in PD (rst low, evalb high, w low, preb low), so
       the interface is precharged and the wells are at VDD. The present slice resets its latch
       locally while preb is low, so its latch stays in reset in PD. The PD current is taken from the operating point in PD, after 2 us and
       with the clock running for the last 60 ns, each supply's charge integrated in the deck:
       2.90 uA at fast, open (slices 2.11 uA, clock generator 0.71 uA, bias 0.08 uA).
     - ``pdn.current_ua`` at fast
   * - R13
     - The readout keeps its code in PD, so a wake bench whose input did not change reads 0 ns
       with a dead bias.
     - minor
     - The wake bench starts each release from the operating point in PD, the leakage
       equilibrium, with the input beyond the threshold and each readout latch held at the code
       of the other side. It fails when that code is not read at release, and counts from
       release.
     - ``wake.first_ns``
   * - R14
     - Forty trim runs of several minutes each and the whole-flash decks exceed 30 minutes on 8
       cores.
     - minor
     - One conversion a decision, searches stop at 0.1 mV, and the trim searches run in one
       ngspice session with all three slices at once. Not closed: a whole run on a clean clone
       took 48 minutes on 8 cores and 337 CPU minutes, the trim runs 298 to 432 s a seed at
       typical, and 14 of the 20 slow trim runs now go on for 364 to 470 s before they give
       figures or fail (CI run, with other simulations beside it for its first 20 minutes).
     - the time of each bench and corner, printed at the end of the CI log
   * - R15
     - The kit draws each device's L with 2 nm and W with 4 nm, unscaled by area, so the first
       cut's 16/0.13 um latch PMOS, deciding at full Vgs, carried about 70 mV of well imbalance
       and 150 to 220 mV at the input.
     - serious
     - A static preamplifier and one degenerated well-stage pair ahead of the wells; latch PMOS
       at L = 0.2 um and NMOS at 0.3 um, each side four separate devices so that the length and
       width draws average. The latch-only bench gives 14.2 mV of sigma in well difference at
       slow and 15.7 mV at typical (doc/failures.rst). The wells now integrate only until the
       latch is released, which raised the gain to the wells from 0.4 to 0.8 to about 1.2 at
       typical, and the trim bench (typical, 20 seeds, schematic) found untrimmed offsets of up
       to 59.5 mV on slices 1, 4 and 7, a sigma of 24.3 mV over the 60 slices. A scratch run
       with the kit's draws on the latch alone gave about 10 mV at typical, so the latch still
       dominates. The offset budget of the present slice gives a total sigma of 24.2, 20.2 and
       23.7 mV at typical and 30.0, 23.0 and 40.1 mV at slow on slices 1, 4 and 7, led by the
       latch PMOS, the latch NMOS and the latch reset devices (budget, schematic).
     - ``trim`` rows on 20 seeds, typical and slow; ``make latch``; ``make offset-budget``
   * - R16
     - Latch sizes that hold the offset budget regenerate with 92 to 96 ps at slow against 35 ps.
     - serious
     - Sized on the latch-only bench at slow with all four draws: 61.8 ps at slow and 36.9 ps at
       typical, 72 ps at slow with the wells 200 mV above VDD, where the release lift puts them.
       With the preamplifier outputs and the well-stage drains equalised between conversions,
       recovery is 0.965 ns at typical and 0.851 ns at fast (recov, schematic). Not closed at
       slow: released about 440 ps after the edge, the latch resolves 15 mV about when w closes,
       the threshold searches of recov and wake fail there, and the trim bench gives figures
       that miss on 8 of 20 seeds and none on the rest. A footer held off after release made the
       latch slower and was dropped (doc/failures.rst).
     - ``make latch``; ``recov.valid_ns`` at slow
   * - R17
     - With one trim unit on every slice the outer slices' first step exceeds 2.2 mV.
     - serious
     - Not closed. The release lift of the wells, not their droop, now sets the step, because a
       well with more capacitance rises less when the latch is released; bit 4 is drawn 0.2 um
       smaller. With six cmim in series a bit (1.05 fF unit) the trim bench measured a largest
       step of 3.9 to 5.4 mV on 12 seeds; with nine (0.70 fF) 2.9 to 6.9 mV on 20 seeds, above
       2.2 mV on every seed, but every residual is under 3 mV (trim, typical, schematic).
     - ``trim.step_mv`` on slices 1, 4 and 7
   * - R18
     - The offset total is per slice, with its own slope ratio and the body coefficient at slow.
     - serious
     - Not closed: the offset budget gives each slice's total, and at typical three sigma of
       the largest is 72.6 mV and 1.3 times 2.7 sigma, the reach that the plan asks, 84.9 mV
       (budget, typical, schematic), against a measured reach of 46.3 to 78.6 mV on 20 seeds
       with nine cmim a trim bit (trim, typical, schematic), where every slice's offset lies
       within its reach by 1.4 mV or more. At slow the budget gives 140.9 mV for that reach and
       the trim bench no figure.
     - ``make offset-budget``; ``trim`` rows
   * - R19
     - In PD the VDD-side steering switches closed a path through the pairs and the tails; a
       larger latch charges more a decision.
     - serious
     - The steering is gone: the well-stage tail is switched and its bias is pulled low in PD,
       the preamplifier header is off and its outputs are pulled low. The slices' power is
       printed per block. PD current is 2.90 uA at fast (pdn, schematic), 2.11 uA of it in the
       slices, where the latch header leaks most; a longer header cut it to 1.82 uA but cost
       recovery at typical. Not closed.
     - ``pdn.current_ua`` and its per-block figures; ``conv.power_mw`` and its per-block figures
   * - R20
     - In PD the preamplifier loads and the well stage leaked through the pairs.
     - serious
     - A PMOS header above the loads, off in PD, and NMOS pull-downs on the preamplifier outputs.
     - ``pdn.current_ua`` (slices)
   * - R21
     - A well-stage current that follows the bias spreads the droop x0.61 to x1.77.
     - serious
     - The well-stage tail mirrors a diode fed through an rppd from VDD (mazrik_droop), and the
       wells integrate only while CLK and rst are both high, for 136 ps on slice 1 at typical and
       182 ps at slow while that current falls (scratch transients of the steps bench). Drain
       switches cut the wells off when rst falls. A switched capacitor from the
       clock was tried first and dropped because it has no DC operating point
       (doc/failures.rst).
     - ``steps.well_droop_mv`` and ``recov.well_droop_mv`` at every corner
   * - R22
     - On the project's bias the preamplifier gain fell to 1.0 on the outer slice at slow.
     - serious
     - The loads are rppd like the bias resistor and the pairs run near the current density of
       the bias core, for constant gm x R_L. No bench prints the gain yet; the trim reach of
       slices 1, 4 and 7 at slow reflects it.
     - ``trim`` rows at slow; a gain bench is not built
   * - R23
     - Two tails a slice double the nbias load, and the bias settled too late at slow.
     - serious
     - Boost and cut re-sized for 14 tail units: nbias settled in 5.2 ns at slow. With the
       161 fF of nbias wiring that the drawn slices bring it takes 8.3 ns at slow, over the 8 ns
       of the plan (doc/failures.rst). The wake bench's threshold search fails at slow for the
       slow latch (R16).
     - ``bias.settle_ns``; ``wake.first_ns`` at every corner
   * - R24
     - The study's slice drew 581 uA at typical.
     - serious
     - Not closed: 8.61 mW at typical (conv, schematic), the slices 5.48 mW and the clock
       generator 2.83 mW, whose four phase nets carry 1.36 pF with the drawn slices' wiring. The well-stage current flows only during the integration window and
       the wells lost their cmim, but the preamplifier's two tails a slice and the latch remain.
       Local gates widened for the extracted wiring took it to 8.72 mW and were not kept.
     - ``conv.power_mw`` and its per-block figures
   * - S1
     - With an NMOS footer the latch NMOS decide before the PMOS in the wells act, which
       multiplies the NMOS mismatch at the input.
     - serious
     - Fixed: outputs reset to VSS, no footer, the PMOS pair starts the regeneration. A shared
       PMOS header replaces the series drain switches, which starved the latch at slow.
     - ``trim`` on 20 seeds (offsets printed before and after trim)
   * - S2
     - Slice 4 compares t4 with t4, so a wake bench on slice 4 alone passes with a dead ladder.
     - serious
     - Fixed: wake runs slices 1, 4 and 7, 2 mV to either side of each threshold found in the
       same bench, checks all seven bits and counts to the conversion from which all stay
       right. PD lasts 50 ns in this bench rather than until leakage equilibrium, to keep its
       run time; that part is on the pending list.
     - ``wake.first_ns``
   * - S3
     - Trim polarity was undefined, so a model and logic written to the opposite sense would
       pass their own benches and double the offset.
     - serious
     - The slice defines it: TA raises the threshold and TB lowers it. Bank A sits on WB, because
       the release lift rather than the droop sets the sign (doc/failures.rst).
       The trim logic and the model are not built yet; the bench that applies the logic's codes
       to the transistors comes with them.
     - ``trim`` (search with that polarity); pending: model and logic
   * - S4
     - No CLK edge was defined for the lane to capture THERM.
     - serious
     - THERM of the comparison started at a CLK rising edge is captured at the next rising
       edge. Every conversion bench reads THERM 0.1 ns before and 0.1 ns after that edge and
       both must be right.
     - ``conv``, ``steps``, ``fast``, ``wake``; tests/measure.test (late and early readouts)
   * - S5
     - A trim search with one noiseless conversion a decision can keep a wrong last bit when
       the comparator noise (about 1.2 mV rms at the input) is counted.
     - serious
     - Not built yet: the trim logic is to decide each bit by a majority over a fixed number of
       conversions, set from a .noise estimate, and the logic bench adds that noise to the
       model.
     - pending: logic
   * - S6
     - Phase nets were estimated at 25 fF. Seven drawn slices in a column put 161 fF on each,
       and 107 of 128 steps failed at typical.
     - serious
     - Estimate from the placement; phase drivers widened (doc/failures.rst).
     - ``steps.errors``, ``conv.step_errors``
   * - S7
     - Typical transistors at 1.08 V: the latch decided after w opened and w reached 0.87 V, so
       22 of 128 steps were wrong.
     - serious
     - Earlier, sharper rst and a full-swing w (S6).
     - ``steps.errors`` at 1.08 V, 27 C and -20 C
   * - S8
     - On the top level's wiring the trim search left steps up to 3.35 mV and a 3.09 mV
       residual.
     - minor
     - Trim bench on that wiring; bit 0 on a 0.15 um switch (doc/failures.rst).
     - ``trim.search_step_mv``, ``trim.residual_mv`` at typical
