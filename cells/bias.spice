* ----------------------------------------------------------------------------
* bias.spice    Beta-multiplier bias with start-up and ready flag
* ----------------------------------------------------------------------------

.subckt bias vdd vss en ready ifa ifb ica icb

* ============================================================================
* Beta multiplier
* ============================================================================
* XM1 and XM2 are of different flavours, so the resistor sees their threshold
* step less nUT ln 3.5, about 50 mV. This voltage falls with temperature, which
* offsets the resistor corner only where ss goes with 0 C and ff with 70 C. At
* ss and 70 C the reference is about 49 nA, at ff and 0 C about 94 nA.
XM1   vgn  vgn   vss  vss  sky130_fd_pr__nfet_01v8      w=8.4  l=10 nf=7 ad=1.392  as=1.392  pd=11.92 ps=11.92  $ seven 10 nA unit fingers, weak inversion
XM2   vgp  vgn   vr   vss  sky130_fd_pr__nfet_01v8_lvt  w=2.4  l=10      ad=0.696  as=0.696  pd=5.38  ps=5.38   $ lvt, K' = 3.5 sets vr near 50 mV
XM3   vgn  vgp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8.4  l=10 nf=7 ad=1.392  as=1.392  pd=11.92 ps=11.92  $ lvt keeps Vsg near 0.55 V at ss, 1.2 V
XM4   vgp  vgp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8.4  l=10 nf=7 ad=1.392  as=1.392  pd=11.92 ps=11.92  $ matched to XM3
XR1   vr   r1    vss       sky130_fd_pr__res_high_po    w=0.35 l=120                                             $ 6 x 120 um, about 2,200 squares, 725 kohm
XR2   r1   r2    vss       sky130_fd_pr__res_high_po    w=0.35 l=120
XR3   r2   r3    vss       sky130_fd_pr__res_high_po    w=0.35 l=120
XR4   r3   r4    vss       sky130_fd_pr__res_high_po    w=0.35 l=120
XR5   r4   r5    vss       sky130_fd_pr__res_high_po    w=0.35 l=120
XR6   r5   vss   vss       sky130_fd_pr__res_high_po    w=0.35 l=120

* core bias outputs
* The outputs stay open until ready is asserted. Before that the rail is
* charged by the passive bridge alone, and the four cores and the idle
* pulls behind them would draw about 0.5 uA from it at ss, 0 C.
XFA   fam  vgp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.4  l=10 nf=2 ad=0.348  as=0.696  pd=2.98  ps=5.96   $ two unit fingers, 20 nA
XFB   fbm  vgp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.4  l=10 nf=2 ad=0.348  as=0.696  pd=2.98  ps=5.96   $ two unit fingers, 20 nA
XCA   cam  vgn   vss  vss  sky130_fd_pr__nfet_01v8      w=2.4  l=10 nf=2 ad=0.348  as=0.696  pd=2.98  ps=5.96   $ two unit fingers, 20 nA
XCB   cbm  vgn   vss  vss  sky130_fd_pr__nfet_01v8      w=2.4  l=10 nf=2 ad=0.348  as=0.696  pd=2.98  ps=5.96   $ two unit fingers, 20 nA
XGFA  ifa  readyb fam vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.45    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt, a pfet_01v8 held XFA 1.3 % low at ss, 0 C for want of Vsg
XGFB  ifb  readyb fbm vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.45    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XGFA
XGCA  ica  ready cam  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch, its gate at the full supply
XGCB  icb  ready cbm  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XGCA

* enable
XENP  enb  en    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XENN  enb  en    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XOFP  vgp  en    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch
XOFN  vgn  enb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch

* ============================================================================
* Start-up
* ============================================================================
* Node s is high while the reference is off. Its pull-up is lvt, so s rises
* ahead of the detector nodes at power-up. The pull-up is cut once ready is
* asserted, and the branch then carries leakage only.
XSE   s1   enb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=3       ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ L = 3 holds off-state leakage near 0.2 nA at ff, 70 C
XSC   s2   rdy   s1   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=3       ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XSE
XSP1  s3   vgn   s2   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=18      ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ three in series, weak enough for XSN to win at 1.8 V
XSP2  s4   vgn   s3   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=18      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSP3  s    vgn   s4   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=18      ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSN   s    vgn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4.8  l=10 nf=2 ad=0.696  as=1.392  pd=5.38  ps=10.76  $ lvt, about 6 x the reference current once running
XSD   s    enb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch
XSI   vdd  s     vgn  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1       ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ injector into vgn, lvt to act at a low supply
XCS   s    vdd   sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                               $ keeps s up during a 10 us supply ramp

* ============================================================================
* Ready detector
* ============================================================================
* Node e is low once XKN, a copy of XM2 without its resistor, outruns one unit
* of mirror current. That takes vr above about 25 mV, so e checks that the
* reference is established and not only running.
XKP   e    vgp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.2  l=10      ad=0.348  as=0.348  pd=2.98  ps=2.98   $ one unit finger, 10 nA
XKN   e    vgn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=12      ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 2.2 x XKP at vr = 50 mV, about 0.5 x at vr = 0
XKE   e    en    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch

* supply comparator
* Node x rises once the gate-grounded stack passes one unit of current. The
* pfet_01v8 threshold sets the wake level, 0.85 to 1.00 V on vdd. The wake
* must lie below the passive rail into a load 10 % heavier than the one
* that holds 1.2 V once active. The length sets the wake, because a wider
* stack moves to a model bin with a higher threshold and wakes later.
XDR   xr   vgp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.4  l=10 nf=2 ad=0.348  as=0.696  pd=2.98  ps=5.96   $ two unit fingers, x needs the reference to rise
XDP1  x1   vss   xr   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ four in series pass 10 nA near 1.0 V at ss, 0 C; L 1.5 sits mid-bin
XDP2  x2   vss   x1   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDP3  x3   vss   x2   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDP4  x    vss   x3   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XDH   x    readyb x1  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ shorts three of four, 90 to 105 mV of hysteresis
XDN   x    vgn   vss  vss  sky130_fd_pr__nfet_01v8      w=1.2  l=10      ad=0.348  as=0.348  pd=2.98  ps=2.98   $ one unit finger, 10 nA threshold current
XDS   x    s     vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds x low during start-up
XDE   x    enb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch
XCX   x    vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                             $ keeps x low while the reference starts after a fast ramp below the wake level

* output logic
* ready = x and not s and not e and en
XXP   xb   x     vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XXN   xb   x     vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNP1  n1   xb    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNP2  n2   s     n1   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNP3  n3   e     n2   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNP4  rdy  enb   n3   vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNN1  rdy  xb    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNN2  rdy  s     vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNN3  rdy  e     vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XNN4  rdy  enb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XRP   readyb rdy vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XRN   readyb rdy vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XOP   ready readyb vdd vdd sky130_fd_pr__pfet_01v8      w=1    l=0.5     ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives four core inputs
XON   ready readyb vss vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.5     ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum logic
XCR   readyb vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                               $ keeps ready low during a 10 us supply ramp

.ends bias
