* ============================================================================
* forward_driver.spice    Logic and gate drive of a forward switch
* ============================================================================
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.

.subckt forward_driver out gate vdd vss bias ready terminal_req twin_on twin_req
+ partner_on partner_req on req

* ============================================================================
* Local bias
* ============================================================================
* one unit of the core's NMOS mirror (W 0.5 / L 4, 2.5 nA) sets a PMOS gate
xnunit   pbias    bias         vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4
+ ad=0.14 as=0.14 pd=1.58 ps=1.58
xpdiode  pbias    pbias        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=4
+ ad=0.14 as=0.14 pd=1.58 ps=1.58

* ============================================================================
* Comparator to logic
* ============================================================================
xrdyn    ready_n  ready        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdyp    ready_n  ready        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
* out held low while not ready, so the logic never floats with the bias
* off. L 16 um keeps it weak against the input device, which drives out
* from a terminal beyond the rail while the rail charges.
xidle    out      ready_n      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* L 8 um: out rests mid-rail whenever the terminal sits at the rail, where
* the first stage at L 1 um drew 430 nA
xraw1n   raw_n    out          vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xraw1p   raw_n    out          vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xraw2n   raw      raw_n        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xraw2p   raw      raw_n        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* req = raw & !spent: a spent switch whose comparator trips again on the
* terminal step of its own opening holds its partner closed no longer
xreqn1   req      raw_n        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xreqn2   req      spent        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xreqp1   req_x    spent        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xreqp2   req      raw_n        req_x    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xtreqn   twin_req_n twin_req   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xtreqp   twin_req_n twin_req   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* ============================================================================
* One-shot state
* ============================================================================
* spent is set once the switch has been on for about 1 us, and up to
* 10 us after it opens, while its comparator no longer requests or its
* twin requests (a closed switch with a late code is released so). It is
* cleared while not ready or while the other comparator on this terminal
* requests. No input of the set path depends on spent, so the state has
* no loop that could hold it wrongly. Both keepers are limited to one bias
* unit and only hold the node against leakage.
xarm1    spent    terminal_req vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm2    spent    ready_n      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xset1    spent    raw          set_x    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xset2    spent    twin_req_n   set_x    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xset3    set_x    late_n       set_y    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xset4    set_y    ready_n      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcspent  spent    vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xspentn  spent_n  spent        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xspentp  spent_n  spent        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xkeepn   spent    spent_n      keep_x   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xklimn   keep_x   bias         vss      vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4
+ ad=0.14 as=0.14 pd=1.58 ps=1.58
xkeepp   spent    spent_n      keep_y   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xklimp   keep_y   pbias        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=4
+ ad=0.14 as=0.14 pd=1.58 ps=1.58

* late_n falls about 1 us after on rises, through 11 bias units, so a
* comparator that dips on the terminal step of a closing can open the
* switch without spending it. It rises at one bias unit into 30 fF, about
* 10 us, once the switch is open, and is held high while not ready, so
* ready rising never finds it low.
xlaten   late_n   on           late_w   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatenl  late_w   bias         vss      vss  sky130_fd_pr__nfet_01v8 w=5.5  l=4 nf=11
+ ad=0.8 as=0.8 pd=11.58 ps=11.58
xlatep   late_n   on           late_x   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatel   late_x   pbias        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=4
+ ad=0.14 as=0.14 pd=1.58 ps=1.58
xlatr    late_n   ready        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclate   late_n   vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ============================================================================
* Closing condition
* ============================================================================
* ok = NOR(spent, twin_on)
xokn1    ok       spent        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xokn2    ok       twin_on      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xokp1    ok_x     spent        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xokp2    ok       twin_on      ok_x     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* close_n = NAND(ready, ok, raw, partner_req | partner_on)
xcln1    close_n  partner_req  close_x  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcln2    close_n  partner_on   close_x  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcln3    close_x  raw          close_y  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcln4    close_y  ok           close_z  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xcln5    close_z  ready        vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclp1    close_n  ready        vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclp2    close_n  ok           vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclp3    close_n  raw          vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclp4    close_w  partner_req  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xclp5    close_n  partner_on   close_w  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ============================================================================
* Gate driver and read-back
* ============================================================================
* the long limiters give gate edges of 10 to 50 ns, so the switch gate
* couples well under 1 uA into the rail pin. The input drives only short
* devices, so its edge does not kick the gate through the limiters.
xdriven  drive    close_n      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrivep  drive    close_n      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xgaten   gate     drive        limit_n  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xglimn   limit_n  vdd          vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xgatep   gate     drive        limit_p  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xglimp   limit_p  vss          vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xonn     on       gate         vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xonp     on       gate         vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends forward_driver
