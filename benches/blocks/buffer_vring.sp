* buffer bench over the vring range
.include corner.sp
.include analog/buffer.sp
.option method=trap minbreak=1e-15

vsupply vdd 0 {vdd}
vbuf vddb 0 {vdd}

* ring outputs as 0 to vring trapezoids with 35 ps edges behind 100 ohm, as the ring drives them
vsp sp 0 pulse(0 {vring} 20p 35p 35p {0.5/fring-35p} {1/fring})
vsn sn 0 pulse({vring} 0 20p 35p 35p {0.5/fring-35p} {1/fring})
rsp sp inp 100
rsn sn inn 100
Cw_inp inp 0 {1f*wirescale}
Cw_inn inn 0 {1f*wirescale}

* probes into the buffer pins for the input charge
vinp inp inpx 0
vinn inn innx 0
xbuffer inpx innx out vddb 0 buffer
Cw_out out 0 {1f*wirescale}
cload out 0 5f

.save v(inp) v(inn) v(out) i(vbuf) i(vinp) i(vinn)
.tran {0.01/fring} {tstop} uic
.end
