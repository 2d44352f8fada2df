* psrr: PTAT current ripple at 10 kHz for 1 V on VDD
* ---------------------------------------------------------------------------
* psrr.sp   Supply rejection of the PTAT current, read at S and RR
* ---------------------------------------------------------------------------
* A 1 F capacitor holds VREF at AC ground, so the decoupling capacitor carries
* no ripple and the whole AC current of the mirror copy flows through vhold.
* The RR current at DC is the voltage across RR over its resistance, which a
* second AC run at 1 Hz reads with 1 A injected at VREF and the hold removed.

vsupply vdd  0 dc {vdd} ac 1
xdut    vdd  0 vref g vcp tsense_core
chold   vref hold 1
vhold   hold 0 dc 0 ac 0
iinject 0 vref dc 0 ac 0

.control
set num_threads=1

* The direct Newton try at the operating point fails on every corner and can
* overflow an xhigh_po body on the way, which ngspice reports as an error;
* gmin stepping then converges, so the deck starts there.
option noopiter

op
let supply = v(vdd)
let across = v(vref) - v(xdut.rb)
let sfree  = v(xdut.s)

ac lin 1 10k 10k
let ripple_s  = mag(v(xdut.s))/op1.sfree
let ripple_ac = mag(i(vhold))

alter chold = 1e-18
alter @vsupply[acmag] = 0
alter @iinject[acmag] = 1
ac lin 1 1 1
let resistance = mag(v(vref) - v(xdut.rb))

let mirror       = op1.across/resistance
let ripple_rr    = ac1.ripple_ac/mirror
let psrr_s_db    = 20*log10((1/op1.supply)/ac1.ripple_s)
let psrr_rr_db   = 20*log10((1/op1.supply)/ripple_rr)
let psrr_db      = min(psrr_s_db, psrr_rr_db)
let ripple_ratio = ripple_rr/ac1.ripple_s
let mirror_na    = mirror*1e9
let rr_mohm      = resistance*1e-6
print psrr_db psrr_s_db psrr_rr_db ripple_ratio mirror_na rr_mohm
.endc

.end
