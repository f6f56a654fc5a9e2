held_rail: current of the active bridge into a rail held at 1.2 V
* ----------------------------------------------------------------------------
* held_rail.sp    Load that holds 1.2 V once the bridge is active
* ----------------------------------------------------------------------------
.include piezo.spice
.include ../cells/rectifier.spice
.option method=gear trtol=1.75

* ============================================================================
* Source, rectifier and held rail
* ============================================================================
xpiezo   pa   inb  piezo_source
vsense_a pa   ina  0
xdut     ina inb vrect vdd 0 0 en
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo rectifier
vsense_d vrect vdd 0
xboard   vrect 0 board
rhold    vrect hold 1
vhold    hold  0    1.2

ren      vdd en      100k
rtrim_lo 0   trim_lo 10k

.control
save v(vrect) i(vhold)
tran 5u 8m 0 5u

* two whole cycles after two of settling; the failed-measure value is
* preset and checked
let delivered = 0
meas tran delivered avg i(vhold) from=4m to=8m
if delivered > 1e-6
  let load_kohm = 1.2 / delivered / 1e3
  let delivered_ua = delivered * 1e6
  echo "delivered_ua = $&delivered_ua"
  echo "load_1v2_kohm = $&load_kohm"
else
  echo "held_rail: no current delivered into the held rail"
end
.endc
