* startup: PTAT current after a 10 us VDD ramp from 0 V
* ---------------------------------------------------------------------------
* startup.sp   Core start-up from a fast supply ramp
* ---------------------------------------------------------------------------
* The reference is the running operating point at full VDD.  A core that
* never reaches it leaves the measure failed, which voids the run.

vfast fast 0 dc {vdd} pwl(0 0 10u {vdd})
xfast fast 0 fast_vref fast_varm fast_g fast_vcp tsense_core

.control
set num_threads=1

* The direct Newton try at the operating point fails on every corner and can
* overflow an xhigh_po body on the way, which ngspice reports as an error;
* gmin stepping then converges, so the deck starts there.
option noopiter

op
let running = v(xfast.s)

tran 0.1u 250u 0 1u
let error = abs(v(xfast.s)/op1.running - 1)
meas tran settle when error=0.01 fall=last
meas tran final find error at=250u

let settle_us    = settle*1e6
let running_s_mv = op1.running*1e3
print running_s_mv
if final > 0.01
  echo "settle_us = failed"
else
  print settle_us
end
.endc

.end
