review case S1: release from code 7 after +5 dBm falls to -15 dBm, TT 27 C
* ============================================================================
* review_s1.sp                 Limiter release after a fall of Pav
* ============================================================================
* Run from the project root after make rtl, with HARVESTER_NETLIST set to the
* block's netlist, for example
*   HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b benches/review_s1.sp
* The detector of detector.sp decides over, enabled by the carrier at the
* die pins. The release clock runs at the slow end (2.8 MHz) and draws its
* current as at the fast end (5.2 MHz).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $HARVESTER_NETLIST
.include benches/harness.sp
.include benches/edges.sp
.include benches/limiter.sp
.include benches/detector.sp
.model controller d_cosim(simulation="build/rtl/limiter_controller.so")
.temp 27

* ----------------------------------------------------------------------------
* Source stepped from +5 to -15 dBm
* ----------------------------------------------------------------------------
.param t_fall    = 1.5u
.param t_end     = 7.5u
.param v_high    = {sqrt(8*r_source*1e-3*pow(10, 5/10))}
.param v_low     = {sqrt(8*r_source*1e-3*pow(10, -15/10))}
Venv  envelope 0 pwl(0 {v_high} {t_fall} {v_high} {t_fall + 10n} {v_low})
Bsrcp src_p src_c V = v(envelope)/2*sin({two_pi*f_carrier}*time)
Bsrcn src_c src_n V = v(envelope)/2*sin({two_pi*f_carrier}*time)
Rsrcp src_p port_p {r_source/2}
Rsrcn src_n port_n {r_source/2}

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
.param f_release = 2.8meg
.param f_drawn   = 5.2meg
Xdut  rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester
Cvl   vl   0 100p
Iload vl   0 1u
.ic v(vl)=1.2 v(det_sense)=1

.control
set num_threads=1
let period = 1/f_carrier
let step   = period/40
tran $&step 7.5u 0 $&step
let code = v(code0) + 2*v(code1) + 4*v(code2)

* ----------------------------------------------------------------------------
* Code trace
* ----------------------------------------------------------------------------
* The bits of the code switch apart by up to 100 ps, so the code is read
* 20 ns after each attack and each clock edge, and code 0 is read from the
* controller's active output.
meas tran t_first_attack when code=6.5 rise=1
meas tran vl_peak max v(vl) from=0 to=1.5u
let samples = length(time)
let over_high = v(over) gt 0.5
let clock_high = v(clock) gt 0.5
let over_rises = over_high[1,samples-1] gt over_high[0,samples-2]
let clock_rises = clock_high[1,samples-1] gt clock_high[0,samples-2]
let attacks = mean(over_rises)*(samples - 1)
let edges = mean(clock_rises)*(samples - 1)
let index = 1
while index le attacks
  meas tran t_over when v(over)=0.5 rise=$&index
  let t_read = t_over + 20n
  meas tran code_read find code at=$&t_read
  meas tran vl_read find v(vl) at=$&t_over
  echo "attack $&index at $&t_over s: code $&code_read, VL $&vl_read V"
  let index = index + 1
end
let index = 1
while index le edges
  meas tran t_edge when v(clock)=0.5 rise=$&index
  let t_read = t_edge + 20n
  meas tran code_read find code at=$&t_read
  meas tran vl_read find v(vl) at=$&t_edge
  echo "clock edge $&index at $&t_edge s: code $&code_read, VL $&vl_read V"
  let index = index + 1
end
meas tran t_zero when v(active)=0.5 fall=1 td=1.5u
let release = t_zero - 1.5e-6
meas tran vl_min min v(vl) from=1.5u to=7.5u
meas tran vl_end find v(vl) at=7.5u
* the next attack, if the block lifts VL to the threshold again
let again = (v(active) gt 0.5)*(time gt t_zero)
let quiet_end = 7.5e-6
if mean(again) gt 0
  let quiet_end = vecmin(time*again + 1*(1 - again))
end
let quiet_start = t_zero + 10e-9
meas tran clock_quiet max v(clock) from=$&quiet_start to=$&quiet_end
echo "t_first_attack = $&t_first_attack"
echo "vl_peak_v = $&vl_peak"
echo "release_s = $&release"
echo "vl_min_v = $&vl_min"
echo "vl_end_v = $&vl_end"
echo "clock_after_release = $&clock_quiet"
rusage
.endc
.end
