* preset source resistance
.include corner.sp
.include analog/preset.sp

vsupply vdd 0 {vdd}
vp1 p1 0 {b1*vdd}
vp0 p0 0 {b0*vdd}

* one copy driven at vctrl and one at vc1, the other node of each left open
vctrla vctrla 0 dc {tap*vdd} ac 1
xa p1 p0 vctrla vc1a vmida holda vdd 0 preset
vc1b vc1b 0 dc {tap*vdd} ac 1
xb p1 p0 vctrlb vc1b vmidb holdb vdd 0 preset

.ac lin 1 1k 1k
.end
