* startup: core start-up after a 10 us VDD ramp at three supplies, and one forced kick
* ---------------------------------------------------------------------------
* startup.sp   Core start-up and its relaxation cycle
* ---------------------------------------------------------------------------
* A kick that is too strong leaves the core in a cycle of about 1 MHz whose
* period is G's slew time, so the steps are held to 20 ns and the run goes
* 110 us past the ramp.  The reference is the running operating point at
* full VDD; a core that never reaches it voids the settling time.

.param vlow  = {vdd*0.9}
.param vhigh = {vdd*1.1}

vlow  low  0 dc {vlow}  pwl(0 0 10u {vlow})
vnom  nom  0 dc {vdd}   pwl(0 0 10u {vdd})
vhigh high 0 dc {vhigh} pwl(0 0 10u {vhigh})
vkick kick 0 dc {vdd}   pwl(0 0 10u {vdd})

xlow  low  0 low_vref  low_varm  low_g  low_vcp  tsense_core
xnom  nom  0 nom_vref  nom_varm  nom_g  nom_vcp  tsense_core
xhigh high 0 high_vref high_varm high_g high_vcp tsense_core
xkick kick 0 kick_vref kick_varm kick_g kick_vcp tsense_core

* one forced kick into the start-up sense node of a core that has settled
ikick 0 xkick.r dc 0 pulse(0 1u 70u 1n 1n 200n 1)

.control
set num_threads=1

* The direct Newton try at the operating point fails on every corner and can
* overflow an xhigh_po body on the way, which ngspice reports as an error;
* gmin stepping then converges, so the deck starts there.
option noopiter

op
let running_low  = v(xlow.s)
let running_nom  = v(xnom.s)
let running_high = v(xhigh.s)

option method=gear trtol=1 chgtol=3e-16
tran 20n 120u 0 20n

let error = abs(v(xlow.s)/op1.running_low - 1)
meas tran settle_low when error=0.01 fall=last
meas tran final_low find error at=120u
meas tran top_low max v(xlow.s) from=100u to=120u
meas tran bottom_low min v(xlow.s) from=100u to=120u
let swing_low_mv = (top_low - bottom_low)*1e3
let settle_low_us = settle_low*1e6
print swing_low_mv settle_low_us

let error = abs(v(xnom.s)/op1.running_nom - 1)
meas tran settle_nom when error=0.01 fall=last
meas tran final_nom find error at=120u
meas tran top_nom max v(xnom.s) from=100u to=120u
meas tran bottom_nom min v(xnom.s) from=100u to=120u
let swing_nom_mv = (top_nom - bottom_nom)*1e3
let settle_nom_us = settle_nom*1e6
print swing_nom_mv settle_nom_us

let error = abs(v(xhigh.s)/op1.running_high - 1)
meas tran settle_high when error=0.01 fall=last
meas tran final_high find error at=120u
meas tran top_high max v(xhigh.s) from=100u to=120u
meas tran bottom_high min v(xhigh.s) from=100u to=120u
let swing_high_mv = (top_high - bottom_high)*1e3
let settle_high_us = settle_high*1e6
print swing_high_mv settle_high_us

* greatest swing and settling time of the three supplies
let swing_mv = swing_low_mv
let settle_worst = settle_low_us
if swing_nom_mv > swing_mv
  let swing_mv = swing_nom_mv
end
if swing_high_mv > swing_mv
  let swing_mv = swing_high_mv
end
if settle_nom_us > settle_worst
  let settle_worst = settle_nom_us
end
if settle_high_us > settle_worst
  let settle_worst = settle_high_us
end
let unsettled = (final_low gt 0.01) + (final_nom gt 0.01) + (final_high gt 0.01)

* the kick reached R, and how far it moved S; a name that misses R in the
* netlist makes a new floating node, which the level on R shows
meas tran kick_r_v max v(xkick.r) from=70u to=70.5u
meas tran kick_supply find v(kick) at=70u
meas tran kick_high max v(xkick.s) from=70u to=100u
meas tran kick_low min v(xkick.s) from=70u to=100u
meas tran kick_top max v(xkick.s) from=100u to=120u
meas tran kick_bottom min v(xkick.s) from=100u to=120u
let kick_step_mv = (kick_high - kick_low)*1e3
let kick_swing_mv = (kick_top - kick_bottom)*1e3
print kick_r_v kick_step_mv

let running_s_mv = op1.running_nom*1e3
print running_s_mv
print swing_mv
if (kick_r_v lt 0.05) or (kick_r_v gt kick_supply)
  echo "kick_swing_mv = failed"
else
  print kick_swing_mv
end
if unsettled
  echo "settle_us = failed"
else
  let settle_us = settle_worst
  print settle_us
end
.endc

.end
