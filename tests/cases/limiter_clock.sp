release clock, controller and gate drivers of the limiter
* ============================================================================
* limiter_clock.sp             Limiter bench parts on fixed supplies
* ============================================================================
* The test writes the project's root in place of $ROOT. over is asserted
* from 100 ns to over_end, so the code is 7 and then releases on the clock.

.include $ROOT/benches/limiter.sp
.model controller d_cosim(simulation="$ROOT/build/rtl/limiter_controller.so")

.param vl_level = 1.2
.param vl_rise  = 1n
.param over_end = 200n
Vvl   vl    0 pwl(0 0 {vl_rise} {vl_level})
Vdrv  vdrv  0 0.7
Vover over  0 pwl(0 0 100n 0 100.1n 1 {over_end} 1 {over_end + 0.1n} 0)
Cg0   sw0   0 10f
Cg1   sw1   0 20f
Cg2   sw2   0 40f

.control
set num_threads=1
* settings
tran 0.5n 6u 0 0.5n
let code = v(code0) + 2*v(code1) + 4*v(code2)
meas tran t_attack when code=6.5 rise=1
meas tran t_released when code=0.5 fall=1
meas tran t_edge1 when v(clock)=0.5 rise=1 td=200n
meas tran t_edge7 when v(clock)=0.5 rise=7 td=200n
meas tran i_running avg i(Vvl) from=300n to=1.3u
meas tran i_idle avg i(Vvl) from=5u to=6u
meas tran gate_high avg v(sw2) from=150n to=200n
meas tran gate_low avg v(sw2) from=5u to=6u
meas tran clock_after max v(clock) from=5u to=6u
let edge = 1
while edge le 7
  meas tran t_read when v(clock)=0.5 rise=$&edge td=200n
  let t_read = t_read + 20n
  meas tran code_read find code at=$&t_read
  echo "code_after_edge_$&edge = $&code_read"
  let edge = edge + 1
end
echo "t_attack = $&t_attack"
echo "t_released = $&t_released"
echo "t_edge1 = $&t_edge1"
echo "t_edge7 = $&t_edge7"
echo "i_running = $&i_running"
echo "i_idle = $&i_idle"
echo "gate_high = $&gate_high"
echo "gate_low = $&gate_low"
echo "clock_after = $&clock_after"
.endc
.end
