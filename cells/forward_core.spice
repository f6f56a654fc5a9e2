* ============================================================================
* forward_core.spice    Forward comparator, trim DAC and PMOS switch
* ============================================================================
* Sizes cite the project's tables (tables/gmid_*.csv).
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.

.subckt forward_core in vrect vdd vss ibias trim3 trim2 trim1 trim0 out gate

* ============================================================================
* Local bias
* ============================================================================
* 20 nA from the bias block into 8 units of W 0.5 / L 4, weak inversion
* (gm/ID near 25 /V), so a unit carries 2.5 nA
xdiode   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4  l=4 nf=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Common-gate comparator
* ============================================================================
* 16 um2 each for a pre-trim sigma near 2 mV; W/L 4 keeps 100 nA in weak
* inversion
xref     gate_ref gate_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput   out      gate_ref in  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* branch sinks, 40 units each (100 nA). The PMOS pair's slope factor makes
* a trim unit worth 2.9 mV against 24-unit sinks; 40 units bring it to
* about 2 mV.
xsinkref gate_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=40
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinkin  out      ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=40
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* ============================================================================
* Trim DAC
* ============================================================================
* binary units steered to the input branch (earlier turn-off) or to the
* reference branch (later turn-off). Bit 3 steers to the input branch with
* its pin low, so a part with every pin low runs at mid code 8.
xbit3    tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4   l=4 nf=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xbit2    tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2   l=4 nf=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit1    tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1   l=4 nf=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0    tail0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

* steering switches, minimum size: they carry at most 20 nA
xsteer3a out      trim3_n tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer3b gate_ref trim3   tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer2a out      trim2   tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer2b gate_ref trim2_n tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer1a out      trim1   tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer1b gate_ref trim1_n tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer0a out      trim0   tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsteer0b gate_ref trim0_n tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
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
* Power switch
* ============================================================================
* W 8 um keeps on-resistance at or above 400 ohm at ff, 1.8 V, 70 C
* (about 450 ohm; 650 ohm at tt, 1.5 V; 1.46 kohm at ss, 1.2 V, 0 C).
* L 0.18 um, because at L 0.15 um the open switch leaks 50 to 110 nA back
* from the rail at ff, 70 C, against under 1 nA here. Its n-well is the
* rail, apart from the comparator's well on vdd.
xpower   in gate vrect vrect sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2
+ ad=1.24 as=2.36 pd=8.62 ps=17.18

.ends forward_core
