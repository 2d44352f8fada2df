* startup_slow: PTAT current after a 10 ms VDD ramp from 0 V
* ---------------------------------------------------------------------------
* startup_slow.sp   Core start-up from a slow supply ramp
* ---------------------------------------------------------------------------
* A slow ramp gives the kick no help from capacitive coupling.  Steps are
* held to 10 us, because with 50 us steps the run diverged on the extracted
* netlist at ss and 0 C.

vslow slow 0 dc {vdd} pwl(0 0 10m {vdd})
xslow slow 0 slow_vref slow_g slow_vcp tsense_core

.control
set num_threads=1

* The direct Newton try at the operating point fails on every corner and can
* overflow an xhigh_po body on the way, which ngspice reports as an error;
* gmin stepping then converges, so the deck starts there.
option noopiter

op
let running = v(xslow.s)

tran 1u 10.3m 0 10u
let error = abs(v(xslow.s)/op1.running - 1)
meas tran settle when error=0.01 fall=last
meas tran final find error at=10.3m

let settle_ms    = settle*1e3
let running_s_mv = op1.running*1e3
print running_s_mv
if final > 0.01
  echo "settle_ms = failed"
else
  print settle_ms
end
.endc

.end
