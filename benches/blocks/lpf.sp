* lpf bench
.include corner.sp
.include analog/lpf.sp

vdrive vctrl 0 dc 0 ac 1
xlpf vctrl vc1 0 lpf

.ac dec 1 1k 10g
.end
