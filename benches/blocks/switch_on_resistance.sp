switch_bank on-resistance at vcm

* Each copy of the switch bank has two switches on. The arm of the measured switch is held at vcm by a 0 V source,
* so its R_H carries nothing and the source's current is that switch's alone. The other switch's arm is driven
* 10 mV above vcm, which leaves both channels within a few mV of vcm. lx is grounded, as the external inductor
* holds it.
vsource_cm vcm 0 0.55
vgate on 0 {vdd}

xdut1 0 0 on on 0 0 held1 driven1 free13 free14 vcm switch_bank
vhold1 held1 vcm 0
vdrive1 driven1 vcm 10m

xdut2 0 0 0 on on 0 free21 held2 driven2 free24 vcm switch_bank
vhold2 held2 vcm 0
vdrive2 driven2 vcm 10m

xdut3 0 0 0 0 on on free31 free32 held3 driven3 vcm switch_bank
vhold3 held3 vcm 0
vdrive3 driven3 vcm 10m

xdut4 0 0 on 0 0 on driven4 free42 free43 held4 vcm switch_bank
vhold4 held4 vcm 0
vdrive4 driven4 vcm 10m

.control
set num_threads=1
op
let r_on1 = (v(xdut1.sw) - v(held1)) / i(vhold1)
let r_on2 = (v(xdut2.sw) - v(held2)) / i(vhold2)
let r_on3 = (v(xdut3.sw) - v(held3)) / i(vhold3)
let r_on4 = (v(xdut4.sw) - v(held4)) / i(vhold4)
* One name for all four, so that each switch is held to the limit
echo "r_on_ohm = $&r_on1"
echo "r_on_ohm = $&r_on2"
echo "r_on_ohm = $&r_on3"
echo "r_on_ohm = $&r_on4"
.endc
.end
