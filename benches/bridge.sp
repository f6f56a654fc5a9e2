bridge: passive bridge alone from 0 V into 120 kOhm
* ----------------------------------------------------------------------------
* bridge.sp    Passive cold start of the bridge alone
* ----------------------------------------------------------------------------
.include piezo.spice
.option method=gear trtol=1.75

* ============================================================================
* Source, bridge and board
* ============================================================================
xpiezo   ina  inb  piezo_source
* ready tied low, as before the bias wakes
xdut     ina  inb  vrect 0 0 coldstart_bridge
xboard   vrect 0 board
rload    vrect 0 120k

.control
save v(vrect) v(ina) v(inb)

* stopped once the rail passes 1.3 V
stop when v(vrect) > 1.3
tran 5u 80m 0 5u uic

* failed measures keep their presets, which the checks below refuse
let rail_peak = -1
let ina_peak = -1
let inb_peak = -1
let charge_time = -1
meas tran rail_peak max v(vrect)
meas tran ina_peak max v(ina)
meas tran inb_peak max v(inb)
meas tran charge_time when v(vrect)=1.3 rise=1

if rail_peak > -1
  echo "passive_v = $&rail_peak"
else
  echo "bridge: no rail measured"
end
if ina_peak > -1 and inb_peak > -1
  let terminal_v = ina_peak
  if inb_peak > ina_peak
    let terminal_v = inb_peak
  end
  echo "terminal_v = $&terminal_v"
else
  echo "bridge: no terminal voltage measured"
end
if charge_time > 0
  let charge_ms = charge_time * 1e3
  echo "charge_ms = $&charge_ms"
else
  echo "bridge: the rail did not reach 1.3 V"
end
.endc
