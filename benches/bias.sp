Mazrik bias start-up from the zero state and wake-up settling

* SUPPLY RAMPS AND POWER-DOWN RELEASE
* Three copies of the bias run side by side: a 10 us supply ramp, a 1 ns ramp, both with pd low,
* and a bias held in power-down for 4 us and then released.
vslow vdd_slow 0 pwl(0 0 10u {vdd})
vfast vdd_fast 0 pwl(0 0 1n {vdd})
vwake vdd_wake 0 pwl(0 0 1n {vdd})
vpd pd_src 0 pwl(0 0 1n {vdd} 4u {vdd} 4.00005u 0)
rpd pd_src pd_wake 200

xbias_slow 0 nbias_slow vdd_slow 0 mazrik_bias
xbias_fast 0 nbias_fast vdd_fast 0 mazrik_bias
xbias_wake pd_wake nbias_wake vdd_wake 0 mazrik_bias

* TAIL LOADS
* fourteen tail units of w=8u l=1u ng=8 on each copy, drains held at 0.5 V
xtail_slow_1 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_2 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_3 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_4 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_5 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_6 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_7 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_8 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_9 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_10 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_11 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_12 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_13 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_slow_14 drain_slow nbias_slow 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_1 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_2 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_3 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_4 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_5 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_6 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_7 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_8 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_9 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_10 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_11 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_12 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_13 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_fast_14 drain_fast nbias_fast 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_1 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_2 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_3 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_4 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_5 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_6 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_7 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_8 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_9 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_10 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_11 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_12 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_13 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
xtail_wake_14 drain_wake nbias_wake 0 0 sg13_lv_nmos w=8u l=1u ng=8
vdrain_slow drain_slow 0 0.5
vdrain_fast drain_fast 0 0.5
vdrain_wake drain_wake 0 0.5

* NBIAS WIRE, THE TOP LEVEL'S ESTIMATE
xwire_slow nbias_slow 0 cparasitic c=161f
xwire_fast nbias_fast 0 cparasitic c=161f
xwire_wake nbias_wake 0 cparasitic c=161f

.save i(vdrain_slow) i(vdrain_fast) i(vdrain_wake)
.tran 0.2n 14u

.control
run

* FINAL CURRENTS
* The ramp cases are sampled 1 us after their ramps end and the released copy 20 ns after release,
* the wake-up time that the flash allows. Without a start-up path the core can still leave the zero
* state on leakage, about 0.1 us after release at fast and microseconds later at typical, so a late
* case counts as not started. The reference is the released copy at the end of the run.
let load_slow = -i(vdrain_slow)
let load_fast = -i(vdrain_fast)
let load_wake = -i(vdrain_wake)
let last = length(time) - 1
let reference = load_wake[last]
meas tran end_slow find load_slow at=11u
meas tran end_fast find load_fast at=1u
meas tran end_wake find load_wake at=4.02u

* START-UP CHECK
* The floor is half of 14 tail units at 50 uA, the current of one unit at slow (ss, -20 C), so
* that three dead copies never pass on agreement alone.
let floor = 0.5 * 14 * 50u
let started = 0
if reference > floor
  if abs(end_slow - reference) < 0.2 * reference
    if abs(end_fast - reference) < 0.2 * reference
      if abs(end_wake - reference) < 0.2 * reference
        let started = 1
      end
    end
  end
end

* WAKE-UP SETTLING
* the last instant after release at which the load current is more than 1 % off its final value
let released = time gt 4.000025u
let outside = abs(load_wake - reference) gt (0.01 * abs(reference))
let last_outside = vecmax(time * released * outside)
let settle_ns = (last_outside - 4.000025u) * 1e9
if settle_ns < 0
  let settle_ns = 0
end
if reference <= floor
  let settle_ns = 1e4
end

let unit_ua = reference / 14 * 1e6
let slow_ratio = end_slow / reference
let fast_ratio = end_fast / reference
let wake_ratio = end_wake / reference
print unit_ua slow_ratio fast_ratio wake_ratio
print started
print settle_ns
.endc

.end
