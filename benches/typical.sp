typical: cold start from 0 V into the rated load
* ----------------------------------------------------------------------------
* typical.sp    Whole rectifier from cold start, mid trim codes
* ----------------------------------------------------------------------------
.include piezo.spice
.include ../cells/rectifier.spice
.option method=gear trtol=1.75

* ============================================================================
* Source, rectifier and board
* ============================================================================
xpiezo   pa   inb  piezo_source
vsense_a pa   ina  0
xdut     ina inb vrect vdd 0 0 en
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo rectifier
vsense_d vrect vdd 0
xboard   vrect 0 board
rload    vrect 0 60k

* en follows the rail and the trim pins sit at ground (mid code), each
* through its drive resistance
ren      vdd en      100k
rtrim_lo 0   trim_lo 10k

.control
tran 5u 100m 0 5u uic
meas tran vrect_end avg v(vrect) from=98m to=100m
set wr_singlescale
set wr_vecnames
wrdata typical.dat v(vrect) v(ina) v(inb) i(vsense_a) v(xdut.gate_forward_a) v(xdut.gate_forward_b) v(xdut.gate_clamp_a) v(xdut.gate_clamp_b)
.endc
