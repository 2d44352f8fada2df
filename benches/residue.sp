* residue: ramp voltage of tsense at the end of a reset, 1.62 and 1.98 V
* ---------------------------------------------------------------------------
* residue.sp   Ramp left on CR when the reset switch opens
* ---------------------------------------------------------------------------
* Each run starts from the operating point with EN low; the ramp rises
* from EN release to VREF, and the first reset discharges it.  The residue
* is the ramp's voltage when the reset pulse falls through mid-supply.

vsupply vdd  0 dc {vdd}
vstep   step 0 dc 0 pwl(0 0 1u 0 1.01u 1)
ben     en   0 v = v(vdd)*v(step)
xdut    vdd  0 en out tsense
cout    out  0 10f

.control
set num_threads=1

* The direct Newton try at the operating point fails on the whole block;
* gmin stepping converges, so the deck starts there.
option noopiter

* A charge tolerance of 3e-16 C: with the default of 1e-14 C a step can
* flip the SR latch or damp the ring, because its nodes hold a few fC.
option method=gear trtol=1 chgtol=3e-16

op

* residue at the corner's temperature, both ends of the supply
foreach supply 1.62 1.98
  alter vsupply dc = $supply
  tran 0.1n 62u 0 200n
  let half = $supply/2
  meas tran opened when v(xdut.reset)=half fall=2
  meas tran left find v(xdut.ramp) at=opened
  let residue_mv = left*1e3
  if $supply < 1.8
    echo "residue_low_mv = $&residue_mv"
  else
    echo "residue_high_mv = $&residue_mv"
  end
end
.endc

.end
