* ============================================================================
* coldstart_bridge.spice    Passive low-threshold bridge for cold start
* ============================================================================

.subckt coldstart_bridge ina inb vrect pgnd ready

* ============================================================================
* Forward paths
* ============================================================================
* Each forward diode sits behind a switch that conducts while ready is low
* and opens once ready rises to the rail. The diode alone leaks about 0.3 uA
* from the rail at ff, 70 C, 1.8 V whenever its terminal is low, and the
* active bridge would otherwise pay for it all through its run. The switch
* is on the terminal side, so before ready its gate drive is the terminal
* voltage, one diode drop above the rail.
xswitcha ina     ready gated_a vrect sky130_fd_pr__pfet_01v8     w=40 l=0.35 nf=8 ad=5.8 as=6.96 pd=45.8 ps=55 $ regular Vt: 3 pA off at ff, 70 C where an lvt switch leaks 50 nA; L 0.35 charges the bridge bench 2 % faster than L 0.5
xswitchb inb     ready gated_b vrect sky130_fd_pr__pfet_01v8     w=40 l=0.35 nf=8 ad=5.8 as=6.96 pd=45.8 ps=55 $ as xswitcha
xfwda    gated_a vrect vrect   vrect sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=55  $ 11 uA at 0.45 V at ss, 0 C; at L 0.35 the leakage before ready is 12 times larger
xfwdb    gated_b vrect vrect   vrect sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=55  $ as xfwda

* ============================================================================
* Ground diodes
* ============================================================================
xgnda    pgnd    pgnd  ina     pgnd  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=55  $ 18 uA at 0.45 V at ss, 0 C; leaks near 1 nA at ff, 70 C
xgndb    pgnd    pgnd  inb     pgnd  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=45.8 ps=55  $ as xgnda

.ends coldstart_bridge
