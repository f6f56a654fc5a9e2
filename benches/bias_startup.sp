bias start-up on 20 ms and 10 us supply ramps from 0 V
* ----------------------------------------------------------------------------
* bias_startup.sp    Bias start-up, wake and sleep levels
* ----------------------------------------------------------------------------

.param ramp = 20m
.param hold = 2m
.option method=gear

* ============================================================================
* Supply, enable and loads
* ============================================================================
Vsup   sup   0    pwl(0 0 {ramp} {vdd} {ramp+hold} {vdd} {2*ramp+hold} 0)
Rsup   sup   vdd  10
Ren    vdd   en   100k
Cen    en    0    100f
Cready ready 0    20f

Xdut vdd 0 en ready ifa ifb ica icb bias

* forward core inputs
Vmfa   ifa   lfa  0
Vmfb   ifb   lfb  0
XLFA   lfa   lfa  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLFB   lfb   lfb  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamp core inputs
Vmca   lca   ica  0
Vmcb   lcb   icb  0
XLCA   lca   lca  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLCB   lcb   lcb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
save v(vdd) v(ready) i(vsup) i(vmfa) i(vmfb) i(vmca) i(vmcb)

* ============================================================================
* 20 ms ramp, hold, ramp down
* ============================================================================
* Every run starts from 0 V with uic, so no operating point is relied on. A
* failed measure keeps its old value, so each one is preset to -1, which no
* current or voltage here can take, and is checked before use. Only ports
* are read, because the devices of a drawn bias are renumbered.
tran 10u 42m 0 50u uic

let ready_end  = -1
let vdd_end    = -1
let i_supply   = -1
let i_fa       = -1
let i_fb       = -1
let i_ca       = -1
let i_cb       = -1
let early_fa   = -1
let early_fb   = -1
let early_ca   = -1
let early_cb   = -1
meas tran ready_end  find v(ready) at=21.9m
meas tran vdd_end    find v(vdd)   at=21.9m
meas tran i_supply   find i(vsup)  at=21.9m
meas tran i_fa       find i(vmfa)  at=21.9m
meas tran i_fb       find i(vmfb)  at=21.9m
meas tran i_ca       find i(vmca)  at=21.9m
meas tran i_cb       find i(vmcb)  at=21.9m
meas tran early_fa   find i(vmfa)  at=21.4m
meas tran early_fb   find i(vmfb)  at=21.4m
meas tran early_ca   find i(vmca)  at=21.4m
meas tran early_cb   find i(vmcb)  at=21.4m

* wake and sleep
* The logic has no defined output below about 0.5 V, so the wake crossing is
* searched above 0.6 V only, and the last one before the top of the ramp counts.
* These two measures print their figures themselves and feed nothing else, so a
* ready that never rises or falls leaves the figure out and voids nothing.
let rr    = v(ready) - 0.5*v(vdd)
let t_low = -1
meas tran t_low when v(vdd)=0.6 rise=1
if t_low > 0
  meas tran wake_v find v(vdd) when rr=0 rise=last from=$&t_low to=20m
end
meas tran sleep_v find v(vdd) when rr=0 fall=1 from=22m

* The reference is 3.5 times the mean of the four outputs (two of its seven
* fingers each), and is taken as settled once it moves under 2 % in 0.5 ms.
let currents = 0
if i_supply > -0.5 & i_fa > -0.5 & i_fb > -0.5 & i_ca > -0.5 & i_cb > -0.5
  if early_fa > -0.5 & early_fb > -0.5 & early_ca > -0.5 & early_cb > -0.5
    let currents = 1
  end
end
let iref_end   = 3.5 * (abs(i_fa) + abs(i_fb) + abs(i_ca) + abs(i_cb)) / 4
let iref_early = 3.5 * (abs(early_fa) + abs(early_fb) + abs(early_ca) + abs(early_cb)) / 4
let ok = 0
if currents = 1 & iref_end > 30e-9 & iref_early > 30e-9 & vdd_end > 0 & ready_end > 0.9*vdd_end
  if abs(iref_end - iref_early) < 0.02*iref_end
    let ok = 1
  end
end
let iref_na  = iref_end * 1e9
let block_na = (abs(i_supply) - abs(i_fa) - abs(i_fb) - abs(i_ca) - abs(i_cb)) * 1e9
let fa_na    = abs(i_fa) * 1e9
let ca_na    = abs(i_ca) * 1e9

* the next run opens a new plot, so these results are kept as variables
set first_ok       = $&ok
set first_iref     = $&iref_na
set first_currents = $&currents
set first_block    = $&block_na
set first_fa       = $&fa_na
set first_ca       = $&ca_na

* ============================================================================
* 10 us ramp and hold
* ============================================================================
alterparam ramp = 10u
reset
save v(vdd) v(ready) i(vmfa) i(vmfb) i(vmca) i(vmcb)
tran 1u 2m 0 2u uic

let ready_end  = -1
let vdd_end    = -1
let i_fa       = -1
let i_fb       = -1
let i_ca       = -1
let i_cb       = -1
let early_fa   = -1
let early_fb   = -1
let early_ca   = -1
let early_cb   = -1
meas tran ready_end  find v(ready) at=1.95m
meas tran vdd_end    find v(vdd)   at=1.95m
meas tran i_fa       find i(vmfa)  at=1.95m
meas tran i_fb       find i(vmfb)  at=1.95m
meas tran i_ca       find i(vmca)  at=1.95m
meas tran i_cb       find i(vmcb)  at=1.95m
meas tran early_fa   find i(vmfa)  at=1.45m
meas tran early_fb   find i(vmfb)  at=1.45m
meas tran early_ca   find i(vmca)  at=1.45m
meas tran early_cb   find i(vmcb)  at=1.45m

let ok = 0
let iref_end = -1
if i_fa > -0.5 & i_fb > -0.5 & i_ca > -0.5 & i_cb > -0.5
  if early_fa > -0.5 & early_fb > -0.5 & early_ca > -0.5 & early_cb > -0.5
    let iref_end   = 3.5 * (abs(i_fa) + abs(i_fb) + abs(i_ca) + abs(i_cb)) / 4
    let iref_early = 3.5 * (abs(early_fa) + abs(early_fb) + abs(early_ca) + abs(early_cb)) / 4
    if iref_end > 30e-9 & iref_early > 30e-9 & vdd_end > 0 & ready_end > 0.9*vdd_end
      if abs(iref_end - iref_early) < 0.02*iref_end
        let ok = 1
      end
    end
  end
end

* ============================================================================
* Figures
* ============================================================================
let started = 0
if $first_ok = 1 & ok = 1
  let started = 1
end
echo "started = $&started"

if $first_currents = 1
  echo "iref_ramp20ms_na = $first_iref"
  echo "iq_block_na = $first_block"
  echo "iout_ifa_na = $first_fa"
  echo "iout_ica_na = $first_ca"
else
  echo "bias_startup: a current measure failed, no current figures"
end
if iref_end > -0.5
  let iref_ramp10us_na = iref_end * 1e9
  echo "iref_ramp10us_na = $&iref_ramp10us_na"
end
.endc

.end
