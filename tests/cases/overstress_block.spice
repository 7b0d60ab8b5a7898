* ============================================================================
* overstress_block.spice       Extracted-style block for the pair count
* ============================================================================
* Hand count of distinct net pairs that share a MOS device: X0 gives a-b,
* a-vss and b-vss (its source and body are one net), X1 adds a-vl and b-vl
* (a-b again), and X2 gives all six of rfp, sw0, rfn and vss. The MIM
* capacitor and C1 are no MOS devices. That is 11 pairs.

.subckt other p q
X9 p q p q sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other

.subckt harvester rfp rfn vl vss vdrv sw0 sw1 sw2
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X1 a b vl vl sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5
+ ps=3 w=2 l=0.35
X2 rfp sw0 rfn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 a rfp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 a 0 1f
.ends harvester
