* comparator: arming comparator delay and offset, strobe frequency
* ---------------------------------------------------------------------------
* comparator.sp   Arming comparator and strobe of tsense, driven alone
* ---------------------------------------------------------------------------
* The ramp source rises at about the slope of the sensor's own ramp, so the
* delay is the one that the strobe window sees.  It starts 58 mV below VARM
* at ff and 50 C and passes VARM at ss and 0 C by 6.2 us.  A copy of the
* ramp, held off its reset, charges CR from 0.5 V and gives the corner's own
* slope.  benches/comparator.py runs this body under the whole sensor's
* netlist, which holds tsense_arm, tsense_strobe and tsense_ramp.

vsupply vdd  0 dc {vdd}
xcore   vdd  0 vref varm g vcp tsense_core
vramp   ramp 0 dc 0 pwl(0 0.6 10u 0.756)
xarm    vdd  0 g ramp varm arm tsense_arm
vrun    run  0 dc 0 pwl(0 0 20n 0 21n {vdd} 400n {vdd} 401n 0)
xstrobe vdd  0 g run 0 clkb tsense_strobe
xramp   vdd  0 g vcp 0 vdd charged tsense_ramp
.ic v(charged)=0.5

.control
set num_threads=1
option noopiter

op
let threshold = v(varm)
let half      = v(vdd)/2
let window = v(vref) - v(varm)
let low  = threshold - 0.012
let high = threshold + 0.012

* Every sweep point starts at gmin stepping, which is slow at ss and 0 C,
* so the sweep spans 12 mV each side in half-mV steps; a trip beyond it
* leaves the measure failed.
dc vramp $&low $&high 5e-4
meas dc trip when v(arm)=op1.half rise=1

* Fine charge tolerance: the default lets a step cross a whole ring stage.
option method=gear trtol=1 chgtol=3e-16
tran 0.1n 8u 0 20n
meas tran crossed when v(ramp)=op1.threshold rise=1
meas tran fired when v(arm)=op1.half rise=1
meas tran first when v(clkb)=op1.half fall=3
meas tran last when v(clkb)=op1.half fall=13
meas tran early find v(charged) at=2u
meas tran late find v(charged) at=6u

let arm_offset_mv = (dc1.trip - op1.threshold)*1e3
let arm_delay_us  = (fired - crossed)*1e6
let strobe_mhz    = 10/(last - first)*1e-6
let varm_v        = op1.threshold
let window_mv     = op1.window*1e3
let slope_mv_per_us = (late - early)/4*1e3
print arm_offset_mv arm_delay_us strobe_mhz varm_v window_mv slope_mv_per_us
.endc

.end
