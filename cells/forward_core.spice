* ============================================================================
* forward_core.spice    Forward active diode with trimmed comparator
* ============================================================================
* Sizes cite the project's tables (tables/gmid_*.csv, tables/driver_delay.csv).
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.

.subckt forward_core in vrect vdd vss ibias ready terminal_req twin_on twin_req
+ partner_on partner_req trim3 trim2 trim1 trim0 on req

* ============================================================================
* Local bias
* ============================================================================
* ibias (20 nA from the bias block) feeds the unit diode; one unit = W 0.5 / L 4,
* weak inversion (gm/ID near 25 /V), so a unit carries 2.5 nA
xdiode   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4  l=4 nf=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 units: 20 nA in, 2.5 nA a unit out

* ============================================================================
* Common-gate comparator
* ============================================================================
* 16 um2 each for a pre-trim sigma near 2 mV; W/L 4 keeps 80 nA in weak
* inversion, so one trim unit moves the threshold by about 2 mV
xref     gate  gate  vdd  vdd sky130_fd_pr__pfet_01v8 w=8  l=2 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput   out   gate  in   vdd sky130_fd_pr__pfet_01v8 w=8  l=2 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* branch sinks, 24 units each (60 nA)
xsinkref gate  ibias vss  vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=24
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xsinkin  out   ibias vss  vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=24
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

* comparator output held low while not ready, so the logic never floats
* when the bias is off. L 16 um keeps it weak: while the rail charges, the
* input device drives out from a terminal beyond the rail, and a strong
* pull here drew several uA from the harvester.
xidle    out   ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ============================================================================
* Trim DAC
* ============================================================================
* binary units steered to the input branch (bit high, earlier turn-off) or
* to the reference branch (bit low, later turn-off)
xbit3    tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4   l=4 nf=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xbit2    tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2   l=4 nf=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit1    tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1   l=4 nf=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0    tail0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

* steering switches, minimum size: they carry at most 20 nA
xsteer3a out   trim3   tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer3b gate  trim3_n tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer2a out   trim2   tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer2b gate  trim2_n tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer1a out   trim1   tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer1b gate  trim1_n tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer0a out   trim0   tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer0b gate  trim0_n tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim pin inverters
xtinv3n  trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtinv3p  trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xtinv2n  trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtinv2p  trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xtinv1n  trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtinv1p  trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xtinv0n  trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtinv0p  trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ============================================================================
* Comparator to logic
* ============================================================================
* Four plain inverters, so the logic sees one sharp edge and the path has
* no positive feedback. L 1 um in the first stage holds its crowbar current
* near 1 uA while out crosses mid-rail slowly near the current zero.
xcin1n   cmp_s1   out          vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcin1p   cmp_s1   out          vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcin2n   cmp_s2   cmp_s1       vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcin2p   cmp_s2   cmp_s1       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xcin3n   cmp_n    cmp_s2       vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcin3p   cmp_n    cmp_s2       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xcin4n   cmp      cmp_n        vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcin4p   cmp      cmp_n        vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ============================================================================
* Control logic
* ============================================================================
* Static CMOS, L 0.5 um against leakage. The only state is the armed node,
* a 0.5 pF capacitor that strong devices set and reset and a weak keeper
* holds, so no transition needs positive feedback to complete.
*   armed    set while not ready or while the other comparator on this
*            terminal requests; reset for about 0.2 us after the switch
*            opens, and while it is closed and the twin requests
*   close    ready & armed & !twin_on & cmp & (partner_req | partner_on)
* The partner term lets a switch close only once the other terminal is past
* its own rail too, so a terminal that reaches its rail early never spends
* the one-shot on a switch that carries no current. Re-arming reads the
* comparator on the same terminal, not its switch, so a half cycle missed by
* one core never leaves the bridge waiting on itself.

* ready_n, twin_off
xrdyn    ready_n  ready        vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdyp    ready_n  ready        vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xtwinn   twin_off twin_on      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtwinp   twin_off twin_on      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* arm_n = NOR(ready_n, terminal_req)
xarmn1   arm_n    ready_n      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xarmn2   arm_n    terminal_req  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xarmp1   arm_x    ready_n      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xarmp2   arm_n    terminal_req  arm_x  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* on_late is on delayed by about 0.2 us on both edges. It rises after on_n
* has fallen, so closing never resets the armed node, and it falls well
* after the reset has cleared the node on opening.
xlatn    late_n   on           vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatp    late_n   on           vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclate   late_n   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlatin   on_late  late_n       vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatip   on_late  late_n       vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* disarm = AND(on_late, OR(on_n, twin_req))
xdisn1   disarm_n on_late      dis_x  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisn2   dis_x    on_n         vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisn3   dis_x    twin_req     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisp1   disarm_n on_late      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xdisp2   dis_y    on_n         vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xdisp3   disarm_n twin_req     dis_y  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xdisin   disarm   disarm_n     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdisip   disarm   disarm_n     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* armed node: the set device is four times the reset device, so set wins;
* the keeper (L 16 um) only holds the node against leakage
xaset    store    arm_n        vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xareset  store    disarm       vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcstore  store    vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xasen1n  store_n  store        vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xasen1p  store_n  store        vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xasen2n  armed    store_n      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xasen2p  armed    store_n      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xakeepn  store    store_n      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xakeepp  store    store_n      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* armed_ok = NOR(store_n, disarm) drops with the reset itself, so a switch
* that has just opened cannot close again before its node is cleared
xaokn1   armed_ok store_n      vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xaokn2   armed_ok disarm       vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xaokp1   aok_x    store_n      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xaokp2   armed_ok disarm       aok_x  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* req buffers the comparator request for the three cores that read it
xreqn    req_n    cmp          vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xreqp    req_n    cmp          vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xreqin   req      req_n        vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xreqip   req      req_n        vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* go_n = OAI21(partner_req, partner_on, cmp)
xgon1    go_n     cmp          go_x   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xgon2    go_x     partner_req  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xgon3    go_x     partner_on   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xgop1    go_n     cmp          vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xgop2    go_y     partner_req  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xgop3    go_n     partner_on   go_y   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xgoin    go       go_n         vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xgoip    go       go_n         vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* close_n = NAND4(ready, armed_ok, twin_off, go)
xcln1    close_n  ready        cl_x   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xcln2    cl_x     armed_ok        cl_y   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xcln3    cl_y     twin_off     cl_z   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xcln4    cl_z     go           vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xclp1    close_n  ready        vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xclp2    close_n  armed_ok        vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xclp3    close_n  twin_off     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xclp4    close_n  go           vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ============================================================================
* Switch driver
* ============================================================================
* two stages: the switch gate (about 20 fF) settles in well under 1 ns at
* fan-out 10 (tables/driver_delay.csv)
xdrv1n   drive  close_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrv1p   drive  close_n vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2n   switch drive   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrv2p   switch drive   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate state read back from the switch gate itself
xonn     on switch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xonp     on switch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xonin    on_n on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xonip    on_n on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ============================================================================
* Power switch
* ============================================================================
* W 7 um keeps on-resistance at or above 400 ohm at ff, 1.8 V, 70 C
* (about 610 ohm at tt, 1.5 V; 1.27 kohm at ss, 1.2 V, 0 C)
xpower   in switch vrect vrect sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2
+ ad=1.02 as=2.03 pd=7.58 ps=15.16

.ends forward_core
