* startup: PTAT current after a VDD ramp from 0 V
* ---------------------------------------------------------------------------
* startup.sp   Core start-up from fast and slow supply ramps
* ---------------------------------------------------------------------------
* The reference is the running operating point at full VDD.  A core that
* never reaches it leaves the measure failed, which voids the run.

vfast fast 0 dc {vdd} pwl(0 0 10u {vdd})
vslow slow 0 dc {vdd} pwl(0 0 10m {vdd})
xfast fast 0 fast_vref fast_varm fast_g fast_vcp tsense_core
xslow slow 0 slow_vref slow_varm slow_g slow_vcp tsense_core

.control
set num_threads=1

op
let running = v(xfast.s)

tran 0.1u 10.2m 0 5u
let fast_error = abs(v(xfast.s)/op1.running - 1)
let slow_error = abs(v(xslow.s)/op1.running - 1)
meas tran fast_settle when fast_error=0.01 fall=last
meas tran slow_settle when slow_error=0.01 fall=last
meas tran fast_final find fast_error at=10.2m
meas tran slow_final find slow_error at=10.2m

let settle_us      = fast_settle*1e6
let slow_settle_ms = slow_settle*1e3
let running_s_mv   = op1.running*1e3
print running_s_mv
if fast_final > 0.01
  echo "settle_us = failed"
else
  print settle_us
end
if slow_final > 0.01
  echo "slow_settle_ms = failed"
else
  print slow_settle_ms
end
.endc

.end
