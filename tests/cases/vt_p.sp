constant-current threshold of pfet_01v8_lvt, written apart from the tool
* ============================================================================
* vt_p.sp                      Vt,p at 100 nA a square, tt 27 C
* ============================================================================
* Source and body at 1.8 V, drain at 1.7 V, gate swept downward: the tool's
* deck holds the source at 0 V and mirrors the gate, so a sign slip in
* either shows here. W 14.8 um, L 0.35 um, so the current is 4.229 uA.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vs  s 0 1.8
Vd  d 0 1.7
Vg  g 0 1.8
XMp d g s s sky130_fd_pr__pfet_01v8_lvt w=14.8 l=0.35

.control
set num_threads=1
dc Vg 1.8 0.3 -0.001
let id = i(Vd)
meas dc gate find v(g) when id=4.22857e-6
let vt_p = 1.8 - gate
echo "vt_p = $&vt_p"
.endc
.end
