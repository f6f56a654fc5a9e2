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
*
* Each unit is a series pair of W 0.74 / L 4, 5.9 um2 against the 2 um2 of
* a branch unit. The step from code 7 to 8 weighs bit 3 against bits 2 to 0,
* so its spread is that of 15 units, and three times the area holds it at 4.5
* sigma under 2.5 mV. The pair carries 0.70 of a branch unit, which cuts the
* step from 1.9 to 1.33 mV and leaves the range over four sigmas.
* bit 3, 8 pairs
xbit3_1d tail3 ibias mid3_1 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_1s mid3_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_2d tail3 ibias mid3_2 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_2s mid3_2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_3d tail3 ibias mid3_3 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_3s mid3_3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_4d tail3 ibias mid3_4 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_4s mid3_4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_5d tail3 ibias mid3_5 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_5s mid3_5 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_6d tail3 ibias mid3_6 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_6s mid3_6 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_7d tail3 ibias mid3_7 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_7s mid3_7 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_8d tail3 ibias mid3_8 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit3_8s mid3_8 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
* bit 2, 4 pairs
xbit2_1d tail2 ibias mid2_1 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit2_1s mid2_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit2_2d tail2 ibias mid2_2 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit2_2s mid2_2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit2_3d tail2 ibias mid2_3 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit2_3s mid2_3 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit2_4d tail2 ibias mid2_4 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit2_4s mid2_4 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
* bit 1, 2 pairs
xbit1_1d tail1 ibias mid1_1 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit1_1s mid1_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit1_2d tail1 ibias mid1_2 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit1_2s mid1_2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
* bit 0, 1 pair
xbit0_1d tail0 ibias mid0_1 vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06
xbit0_1s mid0_1 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=4
+ ad=0.21 as=0.21 pd=2.06 ps=2.06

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
