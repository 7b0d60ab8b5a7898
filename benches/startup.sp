start-up of the harvester: time for VL to rise from 0 to 1.2 V at -10 dBm
* ============================================================================
* startup.sp                   Start-up time into 100 pF and 1 uA
* ============================================================================
* signoff places the models, the temperature, the seed and the harvester
* cell after the title line. Every node starts at 0 V (uic, no initial
* condition), the controller starts from reset through the power-on reset,
* and the detector is disabled until the carrier sense sees the carrier.
* The run stops when VL passes 1.2 V, and t_start_us is the time of that
* crossing. A run that does not reach 1.2 V within 20 us prints no figure.

.include $ROOT/benches/harness.sp
.include $ROOT/benches/source.sp
.include $ROOT/benches/limiter.sp
.include $ROOT/benches/detector.sp
.model controller d_cosim(simulation="$ROOT/build/rtl/limiter_controller.so")

Xdut  rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester
Cvl   vl  0 100p
Iload vl  0 1u

.control
* The step is that of the overstress bench: 1/40 of a carrier period where
* the carrier's error control asks for it, at most 1.5 times that. At tt_27
* a step of up to twice 1/40 had 17 % of its time points rejected and read
* the start 64 ns late, and 1.5 times had 5 % rejected and ran 5 % faster.
alterparam pav_dbm = -10
reset
let step    = 1/(40*f_carrier)
let longest = 1.5*step
stop when v(vl) > 1.2
tran $&step 20u 0 $&longest uic
meas tran t_start when v(vl)=1.2 rise=1
let t_start_us = 1e6*t_start
echo "t_start_us = $&t_start_us"
rusage
.endc
.end
