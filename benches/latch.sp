Mazrik latch alone: well offset and regeneration time constant

* SUPPLY, WELLS AND RELEASE
* Both wells sit 100 mV below VDD, the depth of a balanced droop, and differ by dv (wa - wb).
* The latch is held in reset with rloc high for 1 ns, then released.
.param dv = 0
vdd vdd 0 {vdd}
vwa wa 0 {vdd - 0.1 + dv / 2}
vwb wb 0 {vdd - 0.1 - dv / 2}
vrloc rloc 0 pulse({vdd} 0 1n 30p 30p 10n 20n)

xlatch wa wb rloc outp outn vdd 0 mazrik_latch

* INTERFACE LOAD
* the gate of the slice's interface NMOS on each output
xkpn 0 outp 0 0 sg13_lv_nmos w=1u l=0.13u
xknn 0 outn 0 0 sg13_lv_nmos w=1u l=0.13u

.save v(outp) v(outn)

.control
set noaskquit

* BALANCE BY BISECTION
* A decision is the sign of outp - outn 2 ns after release. The ends of the bracket are decided
* first, so a balance outside it fails the run instead of closing on an edge. The bracket is kept
* in variables because every tran starts a new plot of vectors.
set low = -0.4
set high = 0.4
alterparam dv = $low
reset
tran 2p 3n
let last = length(time) - 1
let decided = v(outp)[last] - v(outn)[last]
set at_low = $&decided
alterparam dv = $high
reset
tran 2p 3n
let last = length(time) - 1
let decided = v(outp)[last] - v(outn)[last]
if decided * $at_low >= 0
  echo "error: latch: no balance between -400 and 400 mV of well difference"
  quit 1
end
let width = $high - $low
while width > 20u
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam dv = $middle
  reset
  tran 2p 3n
  let last = length(time) - 1
  let decided = v(outp)[last] - v(outn)[last]
  if decided * $at_low > 0
    set low = $middle
  else
    set high = $middle
  end
  let width = $high - $low
end

* REGENERATION
* 1 mV of well difference beyond balance, on the high side; the time constant comes from
* |outp - outn| growing from 50 to 500 mV.
let beyond = ($low + $high) / 2 + 1m
alterparam dv = $&beyond
reset
tran 2p 3n
let divergence = abs(v(outp) - v(outn))
meas tran t_small when divergence=0.05 rise=1
meas tran t_large when divergence=0.5 rise=1
let tau_ps = (t_large - t_small) / ln(10) * 1e12
let resolve_ps = (t_large - 1.015n) * 1e12
let offset_mv = ($low + $high) / 2 * 1e3

print offset_mv
print tau_ps
print resolve_ps
.endc

.end
