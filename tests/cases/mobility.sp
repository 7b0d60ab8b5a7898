current per square at equal overdrive, written apart from the tool
* ============================================================================
* mobility.sp                  Nfet to pfet current ratio, tt 27 C
* ============================================================================
* Each device is swept alone with its source at its own rail, |Vds| 0.1 V.
* The threshold is the gate voltage at 100 nA a square, and the current is
* read 0.2 V above it. Nfet 1.83/0.15 (12.2 squares), pfet 4.27/0.35 (12.2).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vdn dn 0 0.1
Vgn gn 0 0
XMn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.83 l=0.15

Vsp sp 0 1.8
Vdp dp 0 1.7
Vgp gp 0 1.8
XMp dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=4.27 l=0.35

.control
set num_threads=1
dc Vgn 0 1.5 0.001
let idn = i(Vdn) * -1
meas dc gate_n find v(gn) when idn=1.22e-6
let on_n = gate_n + 0.2
meas dc current_n find idn at=$&on_n
dc Vgp 1.8 0.3 -0.001
let idp = i(Vdp)
meas dc gate_p find v(gp) when idp=1.22e-6
let on_p = gate_p - 0.2
meas dc current_p find idp at=$&on_p
let squares_n = 1.83/0.15
let squares_p = 4.27/0.35
let ratio = (dc1.current_n/squares_n) / (current_p/squares_p)
echo "ratio = $&ratio"
.endc
.end
