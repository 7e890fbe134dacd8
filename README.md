# Mazrik

Mazrik is a 3-bit, 800 MS/s flash ADC hard macro in IHP SG13G2 for the receive lanes of a PAM-4
optical link. Seven hot n-well comparators compare a differential input (400 mV peak-to-peak full
scale, 0.7 V common mode) with seven thresholds 50 mV apart and hand a thermometer code to the lane
logic. Each comparator subtracts its reference from the input in a static preamplifier, and one
well-stage pair discharges the two floating n-wells of its latch unequally from the clock edge until
the latch is released; the threshold imbalance of the latch PMOS then decides it. Each comparator
carries a 5-bit capacitive offset trim on each well. The macro powers down between bursts and wakes
within tens of nanoseconds.

```
                 +-----------+  vip,vin   +------------------------------------------------+
 INP,INN --50R-->| insw (TG) |----------->| slice k = 1..7                                 |
                 +-----------+            |  preamplifier (input and ref pairs, rppd loads) |
 VREFP --PD sw--+                         |   -> well-stage pair -> wells WA,WB -> latch    |
                | ladder, 8 rppd steps -->|   -> interface -> readout ---------------------> THERM[k]
 VREFN ---------+  taps t1..t7            |  trim banks A,B on the wells                   |
                                          +------------------------------------------------+
 CLK ---> clkgen (PD gating, rst, evalb, w, preb) ------------> all slices
 PD  ---> bias (beta multiplier, start-up, wake boost) --nbias--> preamplifier tails
 PD  ---> droop (rppd current into a diode) ------------wbias--> well-stage tails
```

## Results

Every figure below comes from the schematic netlists in netlist/, simulated by
`signoff run signoff/mazrik.toml` on a clean clone (the last two CI runs; see the notes under the
table). Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C; fast is ff,
1.32 V, 100 C. The limits are the specification's. The top level places the seven slices in a
column at their 164.1 um height and estimates the wiring from it: 161 fF on each phase, bias and
input net, and 23 to 138 fF on the taps.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Ramp, 256 samples at 800 MS/s, errors outside 5 mV | 0 | 0 | | | conv |
| Random steps, 128 samples at 800 MS/s, errors outside 5 mV | 0 | 0 | | | conv |
| Random steps, errors outside 10 mV | 0 | 0 | **88** | 0 | steps |
| Random steps, typical transistors at 1.08 V, 27 C and -20 C, errors outside 10 mV | 0 | 0 and 0 | | | steps |
| Deepest well droop, whole flash | 300 mV | 181 mV | 207 mV | 196 mV | steps |
| Recovery, 1 mV after 200 mV, slices 1, 4, 7 | 1.25 ns | 0.965 ns | **no value** | 0.851 ns | recov |
| Deepest well droop, recovery | 300 mV | 169 mV | **no value** | 189 mV | recov |
| Peak kickback at a tap, steady state from the ninth conversion after the clock starts | 1.5 mV | 0.30 mV | 0.26 mV | 0.36 mV | kick |
| Power at 800 MS/s | 5 mW | **8.61 mW** | | | conv |
| Power-down current | 2 uA | | | **2.90 uA** | pdn |
| First correct conversion after PD release, 0.3 ns after a CLK rising edge | 20 ns | 4.7 ns | **no value** | 4.7 ns | wake |
| Bias settling after PD release, to 1 % | | 7.1 ns | 8.3 ns | 6.3 ns | bias |
| Trim reach, smaller direction, slices 1, 4 and 7, 20 seeds | 30 mV | 51.6 to 83.6 mV | **-58.9 to 18.3 mV on 4 seeds, no value on 16** | | trim |
| Untrimmed offset within reach, margin, slices 1, 4 and 7 | 0 mV | **-7.5 to 52.2 mV, below 0 on 3 seeds** | 9.9 to 112.0 mV on 4 seeds, **no value on 16** | | trim |
| Residual offset after the trim search, slices 1, 4 and 7 | 3 mV | **0.97 to 7.47 mV, above 3 mV on 4 seeds** | **23.0 to 124.0 mV on 4 seeds, no value on 16** | | trim |
| Step from the search's code to the next code of its bank, slices 1, 4 and 7 | 3 mV | **2.07 to 3.34 mV, above 3 mV on 2 seeds** | | | trim |
| Untrimmed offset, largest of slices 1, 4 and 7 | | 10.4 to 94.1 mV | 8.0 to 112.0 mV on 4 seeds | | trim |
| Largest trim step, codes 0 to 1 and 15 to 16 of each bank from the untrimmed threshold | | 3.1 to 43.0 mV | 75.2 to 370.5 mV on 4 seeds | | trim |

Figures in bold miss their limit and stand in signoff/pending with their cause; "no value" means
that the bench's threshold search failed at that corner, which counts as a miss. The trim bench
runs slices 1, 4 and 7 of each seed on the top level's wiring, so the trim rows are those of three
slices, not of the whole flash. The typical trim figures are those of that bench at a 5 ps time
step, as are the slow ones. A slice whose
untrimmed offset lies beyond its bank's reach keeps more than 3 mV after the trim search: seeds 13,
14 and 18 (3.78, 7.47 and 4.72 mV). On seed 10 the search left 3.34 mV on a step of the same size.
Over slices 1, 4 and 7 of the 20 typical seeds (60 slices) the untrimmed offset has a sigma of
32.1 mV (largest 94.1 mV) and the trimmed one 2.07 mV (largest 7.47 mV), taken from the trim
bench's log of each seed; on the earlier bench on ideal taps the untrimmed sigma was 24.3 mV.

The kickback figure is the steady state. The kick bench reads the taps from the ninth conversion
after the clock starts, and the first conversions after a clock start, which kick more, are not
in it. The kickback stretch row of 0.8 mV is therefore met in the steady state only. The wake
bench releases PD 0.3 ns after a CLK rising edge. The first conversion starts on a whole clock
edge, so a release at another phase moves the wake-up time by up to one clock period (1.25 ns).

The stretch row at 1 GS/s gave no wrong sample (fast, typical). The block powers at typical are
5.48 mW for the slices, 2.83 mW for the clock generator, 0.25 mW for the bias and droop blocks and
0.04 mW from the references, and the power-down current at fast is 2.11 uA in the slices, 0.71 uA
in the clock generator and 0.08 uA in the bias (conv, pdn). The four phase nets alone take
C V^2 f = 1.56 mW at typical (1.36 pF with their wiring). The ladder's tap errors are -0.07 mV on
every tap.

The slow corner accounts for most of the misses. There the latch is released about 440 ps after the
clock edge and needs about 510 ps more to resolve an input 15 mV from a threshold, which is about
when w closes (990 ps, scratch transient of the steps bench at slow), so decisions near a threshold
carry the previous one and the threshold searches of recov and wake fail. The trim bench at slow
gives no value on 16 seeds, and figures that miss on the other 4, which points at the search
meeting the same slow latch rather than at the slices' thresholds; those runs were not read on
their waveforms. At
typical the reach holds on all 20 seeds, but on three seeds an untrimmed offset lies beyond it
(seed 14, slice 7: 94.1 mV off with 86.6 mV of reach on that side). With typical transistors at 1.08 V the flash converts at 27 C and at -20 C. The
crossings of the corners (`make crossings`, doc/crossings.rst) hold bias start-up and kickback at
all four cases. Power-down current misses with fast devices at 1.08 V and 100 C (2.53 uA, most of it
slice leakage), and recovery misses at both slow-device cases, for the slow latch, and with fast
devices at 1.08 V and 100 C, where two of six readouts keep the sign of the conversion before. The
model and the trim logic are not built yet.

The last whole CI (on the commit that moved the trim bench to the top level's wiring at 5 ps)
ran 7205 s of benches for signoff/mazrik.toml and ended SIGNOFF FAIL: the conv bench at typical,
which gives the ramp, the steps at typical and the power, ran past its 40 minutes while the 5 ps
trim runs filled the machine, and other simulations of this project ran beside it for its first 50
minutes. The 20 trim runs at typical take about 12 to 17 minutes each at 5 ps, and at slow they run
until their searches fail, most for 25 to 30 minutes. The conv figures in the table are those of
the CI run before it, on the slice with bit 0 on the 0.3 um switch.

![Ramp conversion at typical](doc/ramp.png)

The plot shows the output code of each of the 64 conversions of a short ramp over full scale
against its input, with the ideal code for the same input (ramp of benches/sim.toml, typical,
schematic). The run gave no conversion error outside the 5 mV guard band.

## Slice layout

The comparator slice is drawn by layout/mazrik_slice.tcl in Magic from the kit's own device
generators. Every device size the script draws is in the table at its top, so a change of the
trim units, the well stage or the precharge is made there and the rest of the slice follows. The
core sits at the top, the interface and readout under it on the slice axis, and the two trim banks
either side of the readout, their well buses just under the core. Each row of transistors faces a
routing channel of Metal3 tracks, reached on Metal4 (and on Metal2 from the upper row), and each
row is drawn outward from the axis. Nets that lie apart share a track, and the script draws the
slice twice, the first time in a scratch cell to find how many tracks each channel needs.

- The core's NMOS row holds the latch NMOS at the axis, common-centroid (ABBA on the left, BAAB on
  the right) between dummies, then the reset NMOS, the drain switch of each well (XCA on the left,
  XCB on the right), the well-stage pair (XWA whole on the left, XWB whole on the right), its tail
  and switch, and the preamplifier pairs. Each preamplifier pair is split in halves, placed ABBA
  between dummies inside its split tail, with the input pair left of the axis and the reference
  pair mirrored on the right. The right end holds all the local logic, outward from the axis: the
  gate logic of the equalisers (eqb and eq), the local eval NOR and the local reset, so rstb stays
  within that end. The left end ends at the input pair's tail. The drain equaliser XEQD sits on
  the axis, under the lines that come down the axis to the readout.
- The core's PMOS row is upside down above the channel. The well equaliser XPE sits on the axis, its
  drain on the wa side and its source on the wb side. Outward from it come the precharge switch and
  its charge-cancelling dummy, the four latch PMOS of the side in their own n-well (wa left, wb
  right) and the header, which is split in halves. The preamplifier equaliser XEQ is split in halves
  next to the header halves, each with its drain on the output of its own side (op left, on right).
- The two rppd loads and the two degeneration resistors lie in a row under the core.
- Each trim bit is a column of nine units in series, the unit on the well at the top, with its
  switch underneath. A column of dummy units sits on the inner edge of each bank. Bank A (on wb) is
  right of the axis and bank B (on wa) left of it, each under its own well's devices.

The wells carry no capacitor of their own, so their wiring is kept short. wa and wb have pins on
their own half only, on the top track of the channel next to the PMOS row that holds most of them,
over an empty track and the vdd track. Each well leaves the core straight down from the drain of its
drain switch onto the TopMetal2 bus of its bank. The drain nodes of the pair (da, db) share one
track as mirror images, like the wells. The latch outputs cross over at the latch gates, so a pin
of outp on the right half is wired as outp_r and one of outn on the left as outn_l. outp and outn
share the bottom track and the two other names a track near the top, each beside an empty track.
The two names of each output are joined between the readout and the core, on Metal5 up to the axis
and on TopMetal1 beyond it, so both joins are drawn alike. The right half of each channel picks its
spots as the mirror image of the left, and a latch output takes the spot nearest the middle of its
drain bar. The local eval output evalk must stay clear of rstb, which falls as evalk rises, and of
the bias lines. It runs low in the channel between two vss tracks, with an empty track either side
of it and nbias and wbias above it under a third, and rstb runs near the top between two more. The
shield tracks rise on Metal4 from both ends of the core's tap strip, and evalk takes the middle of
its drain bars, away from the rstb gate pads beside them. da, db and eq leave XEQD outside the axis lines, da left and db right, and eq
on both sides, so the latch outputs see them alike. preb, eqb and eq take the tracks under the rstb
shields, away from op and on, with an empty track under eqb and one between eqb and eq.

The preamplifier outputs must carry equal wiring too, because the common-mode steps on op and on (the
equaliser release and the start of evaluation) become a differential step through any difference.
12.7 fF on on alone moved the threshold by about 9 mV and added to the memory of the conversion
before (scratch transient, typical). op and on run with pt between them and a vss track outside
each, beyond an empty track, and every net whose lines rise beside their drain lines takes a track
below op, so that op and on run alongside it for the same length. These are the input lines, shielded from op by a vss track,
and the tails si and sr, da and db and pd, which follow the bias lines under the third vss track.
vin and refn run as far as vip and refp, whose gate pads lie at the ends of their pairs.

`make balance` sums the wiring capacitance of each net from sign-off's extraction (`signoff
extract`, every capacitor of the net) and fails a pair beyond its limit. The wells and the latch
outputs are allowed 2 %. op and on are allowed 1 %, about 0.5 fF or 0.4 mV at the input when scaled
from the transient above. The input and reference lines are driven and also carry the gates of the
pair halves, so they are allowed 3 %. The capacitance between the two nets of a pair is read from the
same netlist (build/extracted/mazrik_slice.spice).

| Net | Wiring | Net | Wiring | Difference | Limit | Between the two |
|---|---|---|---|---|---|---|
| wa | 30.24 fF | wb | 30.47 fF | 0.74 % | 2 % | 0.71 fF |
| outp | 78.33 fF | outn | 78.37 fF | 0.04 % | 2 % | 11.27 fF |
| op | 47.84 fF | on | 48.07 fF | 0.47 % | 1 % | 4.92 fF |
| vip | 9.83 fF | vin | 9.68 fF | 1.55 % | 3 % | 1.20 fF |
| refp | 9.92 fF | refn | 9.75 fF | 1.75 % | 3 % | 1.20 fF |

The figures are from `make balance` on the slice with the local logic at the right end. The lines
of da, db and eq beside the axis lines add about 4 fF to each latch output. From the same netlist,
op and on each see 2.13 fF of pd and 8.47 fF of the four input lines, 6.69 and 6.46 fF of pt and
14.5 and 14.6 fF of vss, and da and db carry 17.2 fF each. evalk keeps 1.18 fF to rstb and 0.12 fF
to nbias.

The local control nets are not matched, but their wiring sets how fast the local gates switch.
From the same netlist:

| Net | Driven by | Wiring |
|---|---|---|
| evalk | local eval NOR | 33.04 fF |
| rstb | reset inverter | 28.02 fF |
| rloc | local reset gate | 61.07 fF |
| eqb | equaliser NAND | 35.76 fF |
| eq | equaliser inverter | 30.81 fF |

About 30 fF of each latch output lies within the sixteen latch devices that it drains or gates, as
the script draws them: Magic's extraction of one latch NMOS and one latch PMOS drawn alone by the
script's device procedure gave 2.0 and 2.9 fF on a drain, mostly against the device's own source,
and 1.3 and 1.25 fF on a gate. 10 fF of each output lies against the header node ps.

The slice measures 206.1 x 164.1 um (0.0338 mm2), from build/layout/mazrik_slice.gds as made by
`make layout`. The trim columns of nine cmim in series make it 38.2 um taller than with six
(206.1 x 125.9 um), which was itself 4.4 um taller than before the empty tracks beside evalk, eqb,
eq, da, op and on and the preamplifier header at L = 0.2 um.

The whole-flash figures above are of the schematic slice. On the extraction the slice does not work
yet: its recovery bench (signoff/slice.toml) finds the thresholds of slices 1, 4 and 7 about 30 mV
above their ideal values at typical and no readout valid within two periods at typical or fast. With
the earlier clock generator the whole flash on the extraction stopped at its first threshold search
(recov at typical, a scratch configuration with the slice's layout key). op and on settle too slowly
on their wiring and the wells discharge a third as far as on the schematic, so the wells integrate
about a sixth of the schematic's difference (doc/failures.rst, Well difference too small on the
extraction). signoff/mazrik.toml therefore has no layout key for the slice yet, and signoff/pending
says so.

    make layout       # build/layout/mazrik_slice.gds and its extracted netlist
    make drc          # the kit's KLayout deck, one thread
    make lvs          # netgen with the kit's set-up, against the slice netlist
    make rules        # our own check of LU.b and the wide-line spacing rules (also in make test)
    make balance      # wiring capacitance of the matched pairs (wells, latch outputs, preamplifier)
    make layout-png   # doc/slice_layout.png

The slice is DRC clean in the kit's deck, passes our own rule check, and matches
netlist/mazrik_slice.spice in LVS, the latch subcircuit flattened into it. signoff/slice.toml
judges it (drc, lvs and pex pass) and carries a planted layout fault. Its recovery bench on the
extraction misses (signoff/pending), and the whole flash of signoff/mazrik.toml still simulates
the schematic slice, because the slice has no layout key there yet.

![Slice layout](doc/slice_layout.png)

The figure shows build/layout/mazrik_slice.gds as made by `make layout`.

## Ports

| Port | Direction | Use |
|---|---|---|
| INP, INN | analog in | differential input, 0.7 V common mode, 200 mV full scale on vid = INP - INN |
| VREFP, VREFN | analog in | ladder references, 0.8 V and 0.6 V |
| CLK | digital in | conversion clock, 800 MHz, 50 % duty |
| PD | digital in | power-down when high, asynchronous |
| TA&lt;k&gt;[4:0], TB&lt;k&gt;[4:0] | digital in | static trim of slice k; TA raises threshold k, TB lowers it |
| THERM[7:1] | digital out | high when vid is above threshold k = (k - 4) x 50 mV |
| VDDA, VDDC, VDDB, VSS | supply | slices, clock generator and bias; one supply domain, 1.08 to 1.32 V |

The conversion that starts at a CLK rising edge is captured by the lane at the next CLK rising
edge. THERM must be valid from 0.1 ns before that edge to 0.1 ns after it.

## Set-up

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl with tcllib, GNU make,
gnuplot (Debian's gnuplot-nox, for ngspice's `gnuplot` command) and `signoff`, the sign-off
command of this machine. `.ci/run` installs the Debian packages.

    make sim            # short ramp through the whole flash at typical, about 5 minutes; writes doc/ramp.png
    make crossings      # each block's shortest bench at four crossings of the corners; writes doc/crossings.rst
    make offset-budget  # threshold shift for each mismatch draw, slices 1, 4 and 7; writes doc/offset_budget.rst
    make latch          # the latch alone, offset and time constant over ten mismatch samples, about 3 minutes
    make test           # the project's own tests, then signoff run on each configuration in signoff/

`make sim` runs the ramp bench of benches/sim.toml, a configuration that CI does not read, and
copies its plot to doc/ramp.png whenever the run wrote one. Its exit status is that of `signoff
sim`. The bench is a 64-sample differential ramp from -200 to +200 mV at 800 MS/s; conv, with
its 256-sample ramp, stays the bench of the specification's rows.

`make crossings` runs bias, pdn, kick and recov at the four cases of benches/crossings.toml:
slow devices cold at 1.08 V, fast devices hot at 1.08 V, slow devices with fast passives and fast
devices with slow passives. `make offset-budget` runs the sensitivity bench of benches/budget.toml
at typical and slow on the matched groups listed in benches/offset_groups.txt. Both take tens of
minutes, write generated documents and stay outside CI.

The trim bench runs slices 1, 4 and 7 on the clock generator, ladder, bias and droop blocks with
the top level's wire estimate, each slice behind its own input switch (benches/lib/three.inc). It
finds the untrimmed threshold of each slice, the reach of each bank at code 31, the thresholds at
codes 1, 15 and 16 of both banks, runs the 5-bit trim search, and measures the trimmed threshold and
the threshold at the next code of the bank that the search used, all by bisection in one transient
with a largest time step of 5 ps. Thresholds are found to 0.1 mV and reaches to 0.5 mV. Every change
of setting is held for one conversion before a decision is read, because a decision still depends on
the conversion before. The next code puts the threshold on the far side of the target, so the step
to it is the step that the search can leave (search_step_mv). Two rows of signoff/mazrik.toml hold
that step and the residual to 3 mV at typical on their own.

Each search starts from a narrow window: the untrimmed threshold within 16 mV of its ideal value,
the full codes from the untrimmed threshold, the steps in windows scaled by the bank's mean step,
and the trimmed threshold within 4 mV of its target. Once the bracket has shrunk to a quarter of
the window, an edge not yet decided is decided next. A threshold beyond it is followed by a bracket
that doubles toward 0.5 V on either side of the ideal threshold, and the bench prints which
searches left their window. The wake and recovery benches also run their threshold searches in
one transient each.

`make latch` runs the latch alone (benches/latch.sp, configuration benches/latch.toml) at typical
and slow on ten mismatch samples. Both wells sit 100 mV below VDD, and the well difference that
balances the latch is found by bisection. The regeneration time constant comes from |outp - outn|
growing from 50 to 500 mV with 1 mV of well difference beyond balance. scripts/latch_stats.tcl
prints the mean and sigma of both over the samples.

`make test` is the test command that CI runs. It prints signoff/pending, the list of rows and
parts not met or not built yet, each with its measured figure or reason. The last line of each
`signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the top mazrik_flash3 |
| benches/ | ngspice decks and Tcl command benches, and the configurations that CI does not read (sim, crossings, budget); benches/lib holds the shared fixtures and measurement code |
| scripts/ | the generators of the conversion stimuli, doc/crossings.rst and doc/offset_budget.rst |
| signoff/ | the sign-off configuration, the locked copy of the specification's limits, the pending list |
| tests/ | tests of the measurement and search code, their cases, and the planted faults |
| doc/ | design review table, design failures, plots |
