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
* fourteen tails of w=8u l=1u ng=8 each, summed into one device, with their drains held at 0.5 V
xtail_slow drain_slow nbias_slow 0 0 sg13_lv_nmos w=112u l=1u ng=112
xtail_fast drain_fast nbias_fast 0 0 sg13_lv_nmos w=112u l=1u ng=112
xtail_wake drain_wake nbias_wake 0 0 sg13_lv_nmos w=112u l=1u ng=112
vdrain_slow drain_slow 0 0.5
vdrain_fast drain_fast 0 0.5
vdrain_wake drain_wake 0 0.5
xwire_slow nbias_slow 0 cparasitic c=30f
xwire_fast nbias_fast 0 cparasitic c=30f
xwire_wake nbias_wake 0 cparasitic c=30f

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
* The floor is half of 14 x 8 x 10 uA scaled down by 1.55, the ratio of the typical current to the
* lowest corner current measured (ss, -20 C), so that three dead copies never pass on agreement alone.
let floor = 0.5 * 14 * 8 * 10u / 1.55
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

let unit_ua = reference / (14 * 8) * 1e6
let slow_ratio = end_slow / reference
let fast_ratio = end_fast / reference
let wake_ratio = end_wake / reference
print unit_ua slow_ratio fast_ratio wake_ratio
print started
print settle_ns
.endc

.end
