quiescent: idle current of the control circuits with the terminals held
* ----------------------------------------------------------------------------
* quiescent.sp    Idle current from vdd and from the terminals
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

* each terminal through the piezo's 1 MOhm: first ina high and inb at pgnd,
* then swapped, with 10 us edges
vterm_a  term_a 0 pwl(0 {vdd+0.03} 4m {vdd+0.03} 4.01m 0)
vterm_b  term_b 0 pwl(0 0 4m 0 4.01m {vdd+0.03})
rterm_a  term_a ina 1meg
rterm_b  term_b inb 1meg

xdut     ina inb vrect vdd 0 0 en
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo rectifier

.control
tran 5u 8m 0 20u uic
* the rail source counts too: at ff and 70 C the rail leaks out through
* the terminal held at pgnd, which the terminal sum alone would subtract
let supply_na = -(i(vsupply) + i(vrail)) * 1e9
let terminal_na = -(i(vterm_a) + i(vterm_b)) * 1e9
meas tran supply_a_na  avg supply_na   from=2m to=4m
meas tran term_a_na avg terminal_na from=2m to=4m
meas tran supply_b_na  avg supply_na   from=6m to=8m
meas tran term_b_na avg terminal_na from=6m to=8m
let state_a = (supply_a_na + term_a_na) / 1000
let state_b = (supply_b_na + term_b_na) / 1000
let worst = state_a
if state_b > state_a
  let worst = state_b
end
echo "iq_state_a_ua = $&state_a"
echo "iq_state_b_ua = $&state_b"

* a state that returns current to the supplies is a failed run, not an idle one
if state_a > 0 & state_b > 0
  echo "iq_ua = $&worst"
else
  echo "quiescent: a state draws a negative current, no figure"
end
.endc
