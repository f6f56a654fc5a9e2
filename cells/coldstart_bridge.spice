* ============================================================================
* coldstart_bridge.spice    Passive low-threshold bridge for cold start
* ============================================================================

.subckt coldstart_bridge ina inb vrect pgnd

* ============================================================================
* Forward diodes
* ============================================================================
* L 0.5 um: at L 0.35 um the reverse leakage at ff, 70 C, 1.8 V is 12 times
* larger for the same forward current. W 40 um carries 12 uA at 0.45 V and
* 25 uA near 0.5 V at ss, 0 C, and leaks about 0.4 uA at ff, 70 C, 1.8 V.
xfwda    ina   vrect vrect vrect sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8
+ ad=5.8 as=6.96 pd=45.8 ps=55
xfwdb    inb   vrect vrect vrect sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8
+ ad=5.8 as=6.96 pd=45.8 ps=55

* ============================================================================
* Ground diodes
* ============================================================================
* W 40 um carries 18 uA at 0.45 V at ss, 0 C, and leaks near 1 nA at ff, 70 C
xgnda    pgnd  pgnd  ina   pgnd  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8
+ ad=5.8 as=6.96 pd=45.8 ps=55
xgndb    pgnd  pgnd  inb   pgnd  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8
+ ad=5.8 as=6.96 pd=45.8 ps=55

.ends coldstart_bridge
