* wa 52 fF, wb 53 fF, outp 52 fF, outn 52 fF, op 57 fF, on 57.5 fF, vip 9 fF, vin 9.2 fF, refp 9 fF, refn 9 fF
.subckt mazrik_slice wa wb outp outn op on vip vin refp refn vss
C0 wa vss 50f
C1 wa outn 2e-15
C2 wb vss 5.1e-14
C3 wb outp 2f
C4 outp vss 40f
C5 outp outn
+ 10f
C6 outn vss 0.04p
C7 op on 4.5f
C8 op vss 49.5f
C9 on vss 0.0498p
C10 vip op 3f
C11 vip vss 6f
C12 vin on 3.2f
C13 vin vss 6f
C14 refp vss 9000a
C15 refn vss 9f
.ends mazrik_slice
