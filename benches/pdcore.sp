* pdcore: supply current of the whole core with pd = 1
.include benches/lib/spine.sp
.include ip/tsuqa_core.sp
* Gear, because the TSPC counters' floating nodes stop trap at about 230 ns.
.option method=gear

* The supply ramps in 1 ns with pd already high, and the current is taken 250 to 300 ns
* later. An operating point of the core with pd = 1 does not converge.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vss vss 0 0
Epd pd 0 vdd 0 1
Ehi hi_level 0 vdd 0 1

* force off, reference low, band 1, pump code 7, P 4, S 0
* gate and clr low, as ctrl holds them in power-down
Xcore vdd vss vss pd hi_level vss vss vss hi_level hi_level hi_level vss vss vss vss vss
+ vss vss hi_level vss vss vss vss vss clk lo hi
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 oip oin oqp oqn wide tsuqa_core

* logic inputs on clk, lo, hi and wide
Xlclk clk vss cparasitic c=20f
Xlwide wide vss cparasitic c=20f
Xllo lo vss cparasitic c=5f
Xlhi hi vss cparasitic c=5f

* lane clock spine, one line a phase
Xsip oip fip vss spine
Xsin oin fin vss spine
Xsqp oqp fqp vss spine
Xsqn oqn fqn vss spine

.control
set num_threads=1
save i(vdd)
tran 1n 300n 0 2n

* An aborted transient still lets the average below return 0 over what it reached.
let t_end = time[length(time) - 1]
if t_end < 299n
  echo pdcore: transient stopped at $&t_end s
  quit 1
end

let pd_core = 1e30
meas tran pd_core avg i(vdd) from=250n to=300n
if pd_core > 1e29
  echo pdcore: supply measurement failed
  quit 1
end
let pd_core_ua = -1e6*pd_core
echo pd_core_ua = $&pd_core_ua
.endc
.end
