* wa 52 fF, wb 53 fF, outp 52 fF, outn 52 fF
.subckt mazrik_slice wa wb outp outn vss
C0 wa vss 50f
C1 wa outn 2e-15
C2 wb vss 5.1e-14
C3 wb outp 2f
C4 outp vss 40f
C5 outp outn
+ 10f
C6 outn vss 0.04p
.ends mazrik_slice
