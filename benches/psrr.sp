* psrr: PTAT current ripple at 10 kHz for 1 V on VDD
* ---------------------------------------------------------------------------
* psrr.sp   Supply rejection of the PTAT current, read at S and RR
* ---------------------------------------------------------------------------
* VREF is held through a switch to a source at its own DC level, so the
* decoupling capacitor carries no ripple and the whole AC current of the
* mirror copy flows into the source.  The RR current at DC is the voltage
* across RR over its resistance, taken from two held levels 10 mV apart.

vsupply vdd 0 dc {vdd} ac 1
xdut    vdd 0 vref varm g vcp tsense_core
rswitch vref hold 1e15
vhold   hold 0 dc 0 ac 0

.control
set num_threads=1

op
let supply = v(vdd)
let vfree  = v(vref)
let sfree  = v(xdut.s)
set vref0  = "$&vfree"

alter rswitch = 1e-3
alter vhold dc = $vref0
op
let current0 = i(vhold)
let across0  = v(vref) - v(xdut.rb)

alter vhold dc = $vref0 + 0.01
op
let current1 = i(vhold)
let across1  = v(vref) - v(xdut.rb)

alter vhold dc = $vref0
ac lin 1 10k 10k

let resistance   = (op3.across1 - op2.across0)/(op2.current0 - op3.current1)
let mirror       = op2.across0/resistance
let ripple_s     = mag(v(xdut.s))/op1.sfree
let ripple_rr    = mag(i(vhold))/mirror
let psrr_s_db    = 20*log10((1/op1.supply)/ripple_s)
let psrr_rr_db   = 20*log10((1/op1.supply)/ripple_rr)
let psrr_db      = min(psrr_s_db, psrr_rr_db)
let ripple_ratio = ripple_rr/ripple_s
let mirror_na    = mirror*1e9
print psrr_db psrr_s_db psrr_rr_db ripple_ratio mirror_na
.endc

.end
