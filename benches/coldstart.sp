coldstart: passive cold start, then takeover, into 120 kOhm
* ----------------------------------------------------------------------------
* coldstart.sp    Cold start from 0 V with en low, then with en high
* ----------------------------------------------------------------------------
.include piezo.spice
.include ../cells/rectifier.spice
.option method=gear trtol=1.75
.param enable = 0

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
rload    vrect 0 120k

* en follows the rail when enabled, through its drive resistance
ben      en_drive 0 v = {enable} * v(vdd)
ren      en_drive en 100k
rtrim_lo 0   trim_lo 10k

.control
set wr_singlescale
set wr_vecnames

* passive path alone, stopped once the rail passes 1.3 V (terminals stay
* under 1.95 V)
stop when v(vrect) > 1.3
tran 5u 80m 0 5u uic
meas tran passive_v max v(vrect)
meas tran terminal_ina_v max v(ina)
meas tran terminal_inb_v max v(inb)
wrdata coldstart_passive.dat v(vrect) v(ina) v(inb)

* active mode from 0 V again, stopped before the rail passes 1.8 V
alterparam enable = 1
reset
stop when v(vrect) > 1.75
tran 5u 120m 0 5u uic
meas tran active_v max v(vrect)
wrdata coldstart_active.dat v(vrect) v(ina) v(inb) i(vsense_a) v(xdut.gate_forward_a) v(xdut.gate_forward_b) v(xdut.gate_clamp_a) v(xdut.gate_clamp_b)
.endc
