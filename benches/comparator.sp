* comparator: preamplifier, arming stage, StrongARM and strobe of tsense
* ---------------------------------------------------------------------------
* comparator.sp   Preamplifier and the two decisions, driven alone
* ---------------------------------------------------------------------------
* The first set rides a copy of the ramp, held off its reset, which charges
* CR from 0.55 V at the corner's own slope; its StrongARM stays in reset so
* that no kick reaches the outputs whose balance the ramp is timed against.
* The second set sits at VREF plus vdiff for the DC sweep and the
* small-signal time constant.  The third rides the same ramp with its own
* ring, which its arming stage starts, and gives the deciding strobe; vhold
* keeps that ring stopped until the last run.
* benches/comparator.py runs this body under the whole sensor's netlist.

vsupply vdd   0 dc {vdd}
xcore   vdd   0 vref g vcp tsense_core

xramp   vdd   0 g vcp 0 vdd ramp tsense_ramp
xpre    vdd   0 g vcp ramp vref op on nb tsense_preamp
xarm    vdd   0 nb op on arm tsense_arm
xsa     vdd   0 vdd op on s tsense_strongarm
.ic v(ramp)=0.55

efollow follow 0 vref 0 1
vdiff   level follow dc 0 ac 1
xpre2   vdd   0 g vcp level vref op2 on2 nb2 tsense_preamp
xarm2   vdd   0 nb2 op2 on2 arm2 tsense_arm
xsa2    vdd   0 vdd op2 on2 s2 tsense_strongarm

xpre3   vdd   0 g vcp ramp vref op3 on3 nb3 tsense_preamp
xarm3   vdd   0 nb3 op3 on3 arm3 tsense_arm
vhold   hold  0 dc {vdd}
xring3  vdd   0 g arm3 hold clkb3 tsense_strobe
xsa3    vdd   0 clkb3 op3 on3 s3 tsense_strongarm

vrun    run   0 dc 0 pwl(0 0 20n 0 21n {vdd} 400n {vdd} 401n 0)
xstrobe vdd   0 g run 0 clkb tsense_strobe

.control
set num_threads=1
option noopiter

op
let threshold = v(vref)
let half      = v(vdd)/2

* Every sweep point starts at gmin stepping, which is slow at ss and 0 C,
* so the sweep spans 12 mV each side in quarter-mV steps.
dc vdiff -0.012 0.012 2.5e-4
let split = v(op2) - v(on2)
meas dc balance when split=0 cross=1
meas dc below find split at=-0.001
meas dc above find split at=0.001
meas dc armtrip when v(arm2)=op1.half rise=1
meas dc split_at_trip find split when v(arm2)=op1.half rise=1

alter vdiff dc = $&balance
ac dec 40 1k 100meg
let gain_ac = mag(v(op2) - v(on2))
meas ac gain_low find gain_ac at=1k
let corner = gain_low/sqrt(2)
meas ac pole when gain_ac=corner fall=1

* Fine charge tolerance: the default lets a step cross a whole ring stage.
option method=gear trtol=1 chgtol=3e-16

alter vdiff dc = 0
tran 0.1n 18u 0 20n
let gap = v(op) - v(on)
meas tran crossed when v(ramp)=op1.threshold rise=1
meas tran balanced when gap=0 rise=1
meas tran fired when v(arm)=op1.half rise=1
meas tran reached when gap=dc1.split_at_trip rise=1
let before = crossed - 1u
let after  = crossed + 1u
meas tran early find v(ramp) at=$&before
meas tran late find v(ramp) at=$&after

* the outputs' slew where each stage decides, 10 ns either side
let t1 = reached - 10n
let t2 = reached + 10n
let t3 = balanced - 10n
let t4 = balanced + 10n
meas tran trip_low find gap at=$&t1
meas tran trip_high find gap at=$&t2
meas tran balance_low find gap at=$&t3
meas tran balance_high find gap at=$&t4
meas tran first when v(clkb)=op1.half fall=3
meas tran last when v(clkb)=op1.half fall=13

* the deciding strobe: the run stops at the StrongARM's first "above"
alter vhold dc = 0
stop when v(s3) > $&op1.half
tran 0.1n 18u 0 20n
meas tran armed when v(arm3)=op1.half rise=1
meas tran decided when v(s3)=op1.half rise=1

let slope_mv_per_us   = (tran1.late - tran1.early)/2*1e3
let preamp_gain       = (dc1.above - dc1.below)/0.002
let preamp_tau_us     = 1/(2*pi*ac1.pole)*1e6
let lag_mv            = (tran1.balanced - tran1.crossed)*slope_mv_per_us*1e6
let arm_offset_mv     = dc1.armtrip*1e3
let arm_delay_us      = (tran1.fired - tran1.reached)*1e6
let travel_mv         = arm_delay_us*slope_mv_per_us
let lead_mv           = (tran1.balanced - tran1.fired)*slope_mv_per_us*1e6
let window_left_mv    = (decided - armed)*slope_mv_per_us*1e6
let strongarm_trip_mv = window_left_mv - lead_mv
let strobe_mhz        = 10/(tran1.last - tran1.first)*1e-6
let trip_slew_mv_per_us    = (tran1.trip_high - tran1.trip_low)/20e-9*1e-3
let balance_slew_mv_per_us = (tran1.balance_high - tran1.balance_low)/20e-9*1e-3
print trip_slew_mv_per_us balance_slew_mv_per_us slope_mv_per_us preamp_gain preamp_tau_us lag_mv arm_offset_mv arm_delay_us travel_mv lead_mv window_left_mv strongarm_trip_mv strobe_mhz
.endc

.end
