quiescent: idle current of the control circuits with the terminals held
* ----------------------------------------------------------------------------
* quiescent.sp    Idle current drawn from vdd, the rail and the terminals
* ----------------------------------------------------------------------------
.include ../cells/rectifier.spice
.option method=gear trtol=1.75

* ============================================================================
* Supplies and held terminals
* ============================================================================
vrail    vrect 0 {vdd}
vsupply  vdd   0 {vdd}
ven      en_drive 0 {vdd}
ren      en_drive en 100k
rtrim_lo 0   trim_lo 10k

* Each terminal is driven straight from a source, so the high one sits at the
* rail and the low one at pgnd whatever the control draws. State a has ina
* high and inb low, state b the swap, with 10 us edges.
vterm_a  ina 0 pwl(0 {vdd} 4m {vdd} 4.01m 0)
vterm_b  inb 0 pwl(0 0 4m 0 4.01m {vdd})

xdut     ina inb vrect vdd 0 0 en
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo rectifier

.control
save i(vsupply) i(vrail) i(vterm_a) i(vterm_b)
tran 5u 8m 0 20u uic

* the count is made by quiescent_post.py, which takes only the drawn part
* of each source
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat i(vsupply) i(vrail) i(vterm_a) i(vterm_b)
.endc
