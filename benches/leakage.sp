reverse leakage of the harvester from VL = vdd with RF off
* ============================================================================
* leakage.sp                   Current into the block's vl pin, RF off
* ============================================================================
* signoff places the models, the temperature, the seed, vdd (the VL target)
* and the harvester cell after the title line. The match and the package
* stay in place with no source, and the limiter is idle. With no carrier the
* detector is disabled. It hangs on vl outside the ammeter, and its own
* current is printed beside the block's.

.include $ROOT/benches/harness.sp
.include $ROOT/benches/limiter.sp
.include $ROOT/benches/detector.sp
.model controller d_cosim(simulation="$ROOT/build/rtl/limiter_controller.so")

Rportp port_p 0 25
Rportn port_n 0 25
Xdut   rfp rfn vl_pin 0 vdrv sw0 sw1 sw2 harvester
Vpin   vl  vl_pin 0
Vvl    vl  0 {vdd}

.control
op
let ileak_op = i(Vpin)
set op_plot = $curplot
tran 1n 200n 0 1n
meas tran ileak_tran avg i(Vpin) from=100n to=200n
meas tran detector_tran avg i(Vdetector) from=100n to=200n
let ileak_op = {$op_plot}.ileak_op
let detector_na = 1e9*detector_tran
echo "detector_na = $&detector_na"
let apart = abs(ileak_tran - ileak_op)
let scale = abs(ileak_op)
if scale lt 1e-12
  let scale = 1e-12
end
if apart le 0.01*scale
  let ileak_na = 1e9*ileak_tran
  echo "ileak_na = $&ileak_na"
else
  echo "leakage: the transient mean $&ileak_tran A left the operating point $&ileak_op A"
end
rusage
.endc
.end
