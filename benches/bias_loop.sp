bias beta-multiplier loop gain, broken at the gate of XM2
* ----------------------------------------------------------------------------
* bias_loop.sp    Loop gain of the bias beta multiplier
* ----------------------------------------------------------------------------

* ============================================================================
* Supply, enable and loads
* ============================================================================
Vdd    vdd   0    {vdd}
Ren    vdd   en   100k
Cready ready 0    20f

* bias_core brings out the gate of XM2 (loop) and its driving node (vgn).
Xdut vdd 0 en ready ifa ifb ica icb loop vgn bias_core

XLFA   ifa   ifa  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLFB   ifb   ifb  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLCA   ica   ica  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLCB   icb   icb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* closed-loop copy
* The intact block with the same loads shows that the break keeps the
* operating point.
Cref   ready_ref 0 20f
Xref vdd 0 en ready_ref rfa rfb rca rcb bias

XRFA   rfa   rfa  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRFB   rfb   rfb  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRCA   rca   rca  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRCB   rcb   rcb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ============================================================================
* Loop break
* ============================================================================
* Lbreak closes the loop at DC and opens it for every analysis frequency. The
* test signal reaches the gate through Cbreak. Cgate puts the gate capacitance
* of XM2 back on vgn, and is set from the operating point before the AC run.
Lbreak vgn   loop 1e12
Cbreak test  loop 1
Vtest  test  0    dc 0 ac 1
Cgate  vgn   0    1f

.nodeset v(vgn)=0.5 v(xdut.vgp)={vdd-0.55} v(xdut.s)=0 v(xdut.e)=0 v(xdut.x)={vdd} v(xdut.rdy)={vdd}
.nodeset v(xref.vgn)=0.5 v(xref.xcore.vgp)={vdd-0.55} v(xref.xcore.s)=0 v(xref.xcore.e)=0 v(xref.xcore.x)={vdd} v(xref.xcore.rdy)={vdd}

.control
* ============================================================================
* Operating point
* ============================================================================
* A failed operating point could leave the reference off, so the loop gain is
* reported only when both copies run at the same current with ready asserted.
op
let iref     = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let iref_ref = @m.xref.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let cgg      = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[cgg]
let supply   = v(vdd)
let running  = 0
if iref > 30e-9 & v(ready) > 0.9*supply & v(ready_ref) > 0.9*supply & cgg > 0
  if abs(iref - iref_ref) < 0.01*iref_ref
    let running = 1
  end
end
let iref_na        = iref * 1e9
let iref_closed_na = iref_ref * 1e9
echo "iref_na = $&iref_na"
echo "iref_closed_na = $&iref_closed_na"
alter cgate = $&cgg
set running = $&running

* ============================================================================
* Loop gain
* ============================================================================
ac dec 20 0.1 1g
let t = v(vgn) / v(loop)
let tmag = mag(t)
let tmax = vecmax(tmag)
let tdc = real(t[0])
let tdc_db = 20*log10(tmag[0])

* the AC run opens a new plot, so the check is carried in a variable
if $running = 1
  let gain_margin_db = -20*log10(tmax)
  echo "gain_margin_db = $&gain_margin_db"
  echo "loop_gain_dc = $&tdc"
  echo "loop_gain_dc_db = $&tdc_db"
else
  echo "bias_loop: the operating point has no running reference, no loop gain"
end
.endc

.end
