block current at -10 dBm against VL, for a hand estimate of the start-up time
* ============================================================================
* startup_estimate.sp          Second calculation of startup.t_start_us
* ============================================================================
* Run once outside CI, from the project root, on the extracted block that a
* startup run of signoff wrote:
*   HARVESTER_NETLIST=build/signoff/harvester.sim.startup/spec/startup/tt_27/cells.spice \
*     ngspice -b tests/cases/startup_estimate.sp
* VL is held by a source at seven values from 0.05 to 1.2 V, with the
* limiter and detector of the startup bench in place, and the net current
* into VL is averaged over the last 400 ns of 1 us at -10 dBm. The time to
* charge 100 pF from 0 to 1.2 V against the 1 uA load is then the sum of
* C dV / (I - 1 uA) over the intervals, with I the mean of each interval's
* ends. It leaves out the match's ring-up and the pump capacitors' first
* charge, so it should read a little under the bench.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include $HARVESTER_NETLIST
.include benches/harness.sp
.include benches/edges.sp
.include benches/source.sp
.include benches/limiter.sp
.include benches/detector.sp
.model controller d_cosim(simulation="build/rtl/limiter_controller.so")

* The detector starts enabled with its reference settled, as the bench's
* detector is by the time VL passes the power-on reset. From a cold hold
* it would attack at once, and the switch would stay closed through the
* 1 us of each point.
.param vl_held = 0.05
Xdut  rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester
Vvl   vl  0 {vl_held}
.ic v(det_sense) = 1

.control
set num_threads=1
let held    = vector(7)
let current = vector(7)
compose held values 0.05 0.2 0.4 0.6 0.8 1.0 1.2
let step    = 1/(40*f_carrier)
let index   = 0
while index lt 7
  let value = held[index]
  alterparam pav_dbm = -10
  alterparam vl_held = $&value
  reset
  tran $&step 1u 0 $&step
  meas tran drawn avg i(Vvl) from=600n to=1u
  set run_plot = $curplot
  setplot const
  let delivered = {$run_plot}.drawn
  let current[index] = delivered
  echo "vl $&value V: the block delivers $&delivered A"
  destroy $run_plot
  let index = index + 1
end
let total = 0
let index = 1
while index lt 7
  let mean  = (current[index] + current[index - 1])/2 - 1e-6
  let total = total + 100e-12*(held[index] - held[index - 1])/mean
  let index = index + 1
end
* the first 50 mV, at the first point's current
let total = total + 100e-12*held[0]/(current[0] - 1e-6)
let t_estimate_us = 1e6*total
echo "t_estimate_us = $&t_estimate_us"
.endc
.end
