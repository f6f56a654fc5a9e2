* ============================================================================
* rectifier.spice    Synchronous piezo rectifier, top level
* ============================================================================
* Decks include this file; the leaf cells come from the sign-off netlist.

.subckt rectifier ina inb vrect vdd pgnd vss en
+ trim_forward_a3 trim_forward_a2 trim_forward_a1 trim_forward_a0
+ trim_forward_b3 trim_forward_b2 trim_forward_b1 trim_forward_b0
+ trim_clamp_a3 trim_clamp_a2 trim_clamp_a1 trim_clamp_a0
+ trim_clamp_b3 trim_clamp_b2 trim_clamp_b1 trim_clamp_b0

* ============================================================================
* Bias
* ============================================================================
xbias    vdd vss en ready bias_fa bias_fb bias_ca bias_cb bias

* ============================================================================
* Cores
* ============================================================================
xforward_a ina vrect vdd vss bias_fa trim_forward_a3 trim_forward_a2
+ trim_forward_a1 trim_forward_a0 out_forward_a gate_forward_a forward_core
xforward_b inb vrect vdd vss bias_fb trim_forward_b3 trim_forward_b2
+ trim_forward_b1 trim_forward_b0 out_forward_b gate_forward_b forward_core
xclamp_a   ina pgnd  vdd vss bias_ca trim_clamp_a3 trim_clamp_a2
+ trim_clamp_a1 trim_clamp_a0 out_clamp_a gate_clamp_a clamp_core
xclamp_b   inb pgnd  vdd vss bias_cb trim_clamp_b3 trim_clamp_b2
+ trim_clamp_b1 trim_clamp_b0 out_clamp_b gate_clamp_b clamp_core

* ============================================================================
* Drivers
* ============================================================================
* Each driver takes the request of the other switch on its own terminal
* (terminal_req), the gate state and request of the same-type switch on the
* other terminal (twin_on, twin_req), and those of the switch it conducts
* with (partner_on, partner_req).
xdrive_forward_a out_forward_a gate_forward_a vdd vss bias_fa ready
+ req_clamp_a on_forward_b req_forward_b on_clamp_b req_clamp_b
+ on_forward_a req_forward_a forward_driver
xdrive_forward_b out_forward_b gate_forward_b vdd vss bias_fb ready
+ req_clamp_b on_forward_a req_forward_a on_clamp_a req_clamp_a
+ on_forward_b req_forward_b forward_driver
xdrive_clamp_a   out_clamp_a gate_clamp_a vdd vss bias_ca ready
+ req_forward_a on_clamp_b req_clamp_b on_forward_b req_forward_b
+ on_clamp_a req_clamp_a clamp_driver
xdrive_clamp_b   out_clamp_b gate_clamp_b vdd vss bias_cb ready
+ req_forward_b on_clamp_a req_clamp_a on_forward_a req_forward_a
+ on_clamp_b req_clamp_b clamp_driver

* ============================================================================
* Passive bridge
* ============================================================================
xcold    ina inb vrect pgnd ready coldstart_bridge

* ============================================================================
* Rail decoupling
* ============================================================================
* 11 plates of 30 x 30 um, 1.82 pF each: 20 pF
xdec1    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec2    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec3    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec4    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec5    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec6    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec7    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec8    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec9    vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec10   vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec11   vrect pgnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ============================================================================
* Estimated wire loads
* ============================================================================
* Metal 1 to 3 over field at about 0.1 fF/um, for the route lengths of a
* 300 x 300 um floor plan with the cores at the corners and each driver
* beside its core. Only the nets between the drivers keep an estimate. The
* nets of the drawn blocks lost theirs with the drawing, so the routes
* between blocks carry no load until the top is drawn and extracted.
cw_ofa   on_forward_a  vss 40f
cw_ofb   on_forward_b  vss 40f
cw_oca   on_clamp_a    vss 40f
cw_ocb   on_clamp_b    vss 40f
cw_rfa   req_forward_a vss 30f
cw_rfb   req_forward_b vss 30f
cw_rca   req_clamp_a   vss 30f
cw_rcb   req_clamp_b   vss 30f

.ends rectifier
