* period: ramp period of tsense at 0, 27 and 50 C
* ---------------------------------------------------------------------------
* period.sp   One period from EN release at three temperatures
* ---------------------------------------------------------------------------
* Every reading starts from the operating point with EN low, so CR is empty
* and the core has settled.  A period runs from one opening of the reset
* switch to the next: from EN release to the end of the first reset.  At
* tt and 27 C it came within 21 ns of the reading from the first reset to
* the second, in the run recorded in runs/readings.toml.  The deck sets its
* own temperatures, so the corner's temperature does not enter.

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
let nominal = v(vdd)
set nominal = "$&nominal"

* period at three temperatures in one session; the loop variable must not
* be called temp, which ngspice takes for the option of that name
foreach celsius 0 27 50
  option temp=$celsius
  tran 0.1n 62u 0 200n
  let half = $nominal/2
  meas tran released when v(xdut.reset)=half fall=1
  meas tran opened when v(xdut.reset)=half fall=2
  let period_us = (opened - released)*1e6
  if $celsius = 0
    echo "period_0c_us = $&period_us"
  end
  if $celsius = 27
    echo "period_27c_us = $&period_us"
  end
  if $celsius = 50
    echo "period_50c_us = $&period_us"
  end
end
.endc

.end
