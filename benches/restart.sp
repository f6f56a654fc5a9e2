restart: rated source stopped for 20 ms and resumed, rated load
* ----------------------------------------------------------------------------
* restart.sp    Restart after a source gap that takes the rail below sleep
* ----------------------------------------------------------------------------
.include piezo.spice
.include ../cells/rectifier.spice
.option method=gear trtol=1.75
.param gap_start = 2m
.param gap_stop  = 22m

* ============================================================================
* Source, rectifier and board
* ============================================================================
* the rated piezo with its current stopped between two zero crossings
bsource  inb  pa   i = (time < gap_start || time > gap_stop) ? 50u * sin(2 * pi * 500 * time) : 0
cpiezo   pa   inb  2n
rpiezo   pa   inb  1meg
vsense_a pa   ina  0
xdut     ina inb vrect vdd 0 0 en
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo rectifier
vsense_d vrect vdd 0
xboard   vrect 0 board
rload    vrect 0 60k

ren      vdd en      100k
rtrim_lo 0   trim_lo 10k

* time since ready rose after the gap, in volts a second, to stop the run
btimer   0 since i = (time > gap_stop && v(vdd) > 0.6 && v(xdut.ready) > 0.5 * v(vdd)) ? 1 : 0
ctimer   since 0 1

.control
set wr_singlescale
set wr_vecnames
save v(vrect) v(ina) v(inb) i(vsense_a) v(xdut.ready) v(since) v(xdut.gate_forward_a) v(xdut.gate_forward_b) v(xdut.gate_clamp_a) v(xdut.gate_clamp_b)

* rail preset near its rated level, 1.45 V
alter @c.xboard.cboard[ic] = 1.45
stop when v(since) > 6.5m
tran 5u 80m 0 5u uic
let points = length(time)
echo "time_points = $&points"
wrdata restart.dat v(vrect) i(vsense_a) v(xdut.ready) v(xdut.gate_forward_a) v(xdut.gate_forward_b) v(xdut.gate_clamp_a) v(xdut.gate_clamp_b)
.endc
