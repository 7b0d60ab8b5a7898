one CCDD stage at one amplitude, written apart from the tool
* ============================================================================
* single_stage.sp              Von of one stage, tt 27 C, 0.8 V drive
* ============================================================================
* Run with PDK_ROOT set; the test compares von with the tool's sweep at the
* same sizes. Nfet 1.83/0.15, pfet 14.8/0.35, MIM 18.45 um a side.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param amp = 0.8
Vrfp rfp 0 dc 0 sin(0 {amp/2}  915meg)
Vrfn rfn 0 dc 0 sin(0 {-amp/2} 915meg)

* pump capacitors, top plate on the stage nodes
XCa nodea rfp sky130_fd_pr__cap_mim_m3_1 w=18.45 l=18.45
XCb nodeb rfn sky130_fd_pr__cap_mim_m3_1 w=18.45 l=18.45

* cross-coupled pairs
XMn1 nodea nodeb 0   0   sky130_fd_pr__nfet_01v8_lvt w=1.83 l=0.15
XMn2 nodeb nodea 0   0   sky130_fd_pr__nfet_01v8_lvt w=1.83 l=0.15
XMp1 nodea nodeb top top sky130_fd_pr__pfet_01v8_lvt w=14.8 l=0.35
XMp2 nodeb nodea top top sky130_fd_pr__pfet_01v8_lvt w=14.8 l=0.35

* 1.1 uA load, started from 0.6 V to shorten the charge
Iload top 0 1.1u
Cload top 0 2p
.ic v(top)=0.6

.control
set num_threads=1
tran 27.3p 600n uic
meas tran vtop avg v(top) from=500n to=600n
meas tran high max v(nodea) from=500n to=600n
meas tran low min v(nodea) from=500n to=600n
let von = high - low - vtop
echo "von = $&von"
.endc
.end
