# Mazrik

Mazrik is a 3-bit, 800 MS/s flash ADC hard macro in IHP SG13G2 for the receive lanes of a PAM-4
optical link. Seven hot n-well comparators compare a differential input (400 mV peak-to-peak full
scale, 0.7 V common mode) with seven thresholds 50 mV apart and hand a thermometer code to the lane
logic. Each comparator's latch has its two PMOS in floating n-wells; the input and reference pairs
discharge the wells unequally, and the threshold imbalance of the PMOS decides the latch. Each
comparator carries a 5-bit capacitive offset trim on each well. The macro powers down between
bursts and wakes within tens of nanoseconds.

```
                 +-----------+  vip,vin   +-------------------------------------------+
 INP,INN --50R-->| insw (TG) |----------->| slice k = 1..7                            |
                 +-----------+            |  input pair --+                           |
 VREFP --PD sw--+                         |               +-> wells WA,WB -> latch    |
                | ladder, 8 rppd steps -->|  ref pair   --+    -> interface -> readout --> THERM[k]
 VREFN ---------+  taps t1..t7            |  trim banks A,B on the wells              |
                                          +-------------------------------------------+
 CLK ---> clkgen (PD gating, rst, evalb, w, preb) --------> all slices
 PD  ---> bias (beta multiplier, start-up, wake boost) --nbias--> all tails
```

## Results

RESULTS_TABLE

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

    make sim     # the whole flash at typical; writes doc/ramp.png of the ramp conversion
    make test    # the project's own tests, then signoff run on each configuration in signoff/

`make test` is the test command that CI runs. It prints signoff/pending, the list of rows and
parts not met or not built yet, each with its measured figure or reason. The last line of each
`signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the top mazrik_flash3 |
| benches/ | ngspice decks and Tcl command benches; benches/lib holds the shared fixtures and measurement code |
| scripts/ | the generator of the conversion stimuli |
| signoff/ | the sign-off configuration, the locked copy of the specification's limits, the pending list |
| tests/ | tests of the measurement and search code, their cases, and the planted faults |
| doc/ | design review table, design failures, plots |
