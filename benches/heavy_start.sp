heavy_start: cold start from 0 V into the heaviest load of the rail range
* ----------------------------------------------------------------------------
* heavy_start.sp    Cold start into the load that holds 1.2 V once active
* ----------------------------------------------------------------------------
.include piezo.spice
.include ../cells/rectifier.spice
.option method=gear trtol=1.75

* ============================================================================
* Source, rectifier and board
* ============================================================================
* At ss, 0 C the active bridge delivers 25.4 uA into a rail held at 1.2 V
* (mid codes), which a 47.3 kohm load draws. Into 48 kohm the active rail
* settles near 1.22 V, so the run can show the rail passing 1.2 V.
xpiezo   pa   inb  piezo_source
vsense_a pa   ina  0
xdut     ina inb vrect vdd 0 0 en
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo rectifier
vsense_d vrect vdd 0
xboard   vrect 0 board
rload    vrect 0 48k

ren      vdd en      100k
rtrim_lo 0   trim_lo 10k

* time spent above 1.2 V with ready high, in volts a second, to stop the run
btimer   0 since i = (v(vrect) > 1.2 && v(xdut.ready) > 0.5 * v(vdd)) ? 1 : 0
ctimer   since 0 1

.control
set wr_singlescale
set wr_vecnames
save v(vrect) v(ina) v(inb) i(vsense_a) v(xdut.ready) v(since) v(xdut.gate_forward_a) v(xdut.gate_forward_b) v(xdut.gate_clamp_a) v(xdut.gate_clamp_b)

* at least two whole cycles above 1.2 V, counted between three-quarter points
stop when v(since) > 6.5m
tran 5u 200m 0 5u uic
let points = length(time)
echo "time_points = $&points"
wrdata heavy_start.dat v(vrect) i(vsense_a) v(xdut.ready) v(xdut.gate_forward_a) v(xdut.gate_forward_b) v(xdut.gate_clamp_a) v(xdut.gate_clamp_b)
.endc
