threshold of the limiter detector: VL ramps, enables after a gap and current
* ============================================================================
* threshold.sp                 Decision points and enable of the detector
* ============================================================================
* The models, the temperature and vdd are placed after the title line, as
* signoff places them. The carrier sense sees a constant differential level
* in place of the carrier in the ramps and the enables, so those runs take
* long steps, and the longest step is 0.5 mV of a ramp. A short run with a real carrier checks the sense alone.

.include $ROOT/benches/limiter_sizes.sp
.include $ROOT/benches/detector.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* VL rests at vl_rest until t_start, ramps at slope to vl_peak and back, or
* holds vl_level when slope is 0. The carrier level is present except
* during a gap of t_gap from t_gap_start.
.param vl_rest     = {vdd}
.param vl_peak     = 2.0
.param slope       = 1e6
.param t_start     = 1u
.param vl_level    = {vdd}
.param level       = 0.3
.param t_gap_start = 1u
.param t_gap       = 4u
.param f_carrier   = 915meg
.param carrier     = 0

.param t_top = {t_start + (vl_peak - vl_rest)/max(slope, 1)}
.param t_end = {2*t_top - t_start}
Vvl   vl  0 pwl(0 {slope > 0 ? vl_rest : vl_level} {t_start} {slope > 0 ? vl_rest : vl_level}
+               {t_top} {slope > 0 ? vl_peak : vl_level} {t_end} {slope > 0 ? vl_rest : vl_level})
Venv  env 0 pwl(0 {level} {t_gap_start} {level} {t_gap_start + 1n} 0
+               {t_gap_start + t_gap} 0 {t_gap_start + t_gap + 1n} {level})
Brfp  rfp 0 V = v(env)*(carrier > 0 ? sin(6.283185307179586*f_carrier*time) : 1)
Brfn  rfn 0 V = -v(rfp)
.ic v(det_sense) = 1

* vdd for the control lines
.csparam vl_held = {vdd}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Detector current at VL = vdd, enabled
* ----------------------------------------------------------------------------
op
let detector_na = 1e9*i(Vdetector)
let vbe_v = v(det_vbe)
echo "detector_na = $&detector_na"
echo "vbe_v = $&vbe_v"
destroy all

* ----------------------------------------------------------------------------
* Ramps through the threshold at 0.13 and 1 V/us
* ----------------------------------------------------------------------------
* No gap comes before each ramp ends, so the detector stays enabled.
alterparam t_gap_start = 1
foreach rate 1.3e5 1e6
  alterparam slope = $rate
  reset
  let t_stop = 1e-6 + 2*(2.0 - vl_held)/$rate
  let t_max = 0.5e-3/$rate
  tran $&t_max $&t_stop 0 $&t_max
  meas tran t_rise when v(over)=0.5 rise=1
  meas tran t_fall when v(over)=0.5 fall=1
  meas tran vl_rise find v(vl) at=t_rise
  meas tran vl_fall find v(vl) at=t_fall
  set latest = $curplot
  setplot const
  let vl_rise = {$latest}.vl_rise
  let vl_fall = {$latest}.vl_fall
  if $rate lt 5e5
    let slow_rise = vl_rise
    let slow_fall = vl_fall
    echo "rising_slow_v = $&vl_rise"
    echo "falling_slow_v = $&vl_fall"
  else
    echo "rising_fast_v = $&vl_rise"
    echo "falling_fast_v = $&vl_fall"
  end
  destroy $latest
end

* ----------------------------------------------------------------------------
* Enable after a carrier gap of 4 us, VL held under and over the threshold
* ----------------------------------------------------------------------------
* VL is held 20 mV under the falling decision of the slow ramp, and then
* 20 mV over its rising one. The carrier returns at 5 us.
alterparam slope = 0
alterparam t_gap_start = 1u
let under = slow_fall - 0.02
let above = slow_rise + 0.02
foreach case under above
  if $case eq under
    alterparam vl_level = $&under
  else
    alterparam vl_level = $&above
  end
  reset
  tran 2n 7u 0 2n
  meas tran t_enable when v(det_en)=0.5 rise=1 td=4u
  meas tran over_before max v(over) from=0 to=1u
  meas tran over_after max v(over) from=4.9u to=7u
  meas tran gap_na avg i(Vdetector) from=3u to=5u
  if $case eq above
    meas tran t_over when v(over)=0.5 rise=1 td=4.9u
    let attack_ns = 1e9*(t_over - t_enable)
    echo "enable_to_over_ns = $&attack_ns"
  end
  set latest = $curplot
  setplot const
  let over_before = {$latest}.over_before
  let over_after = {$latest}.over_after
  let gap_na = 1e9*{$latest}.gap_na
  echo "over_before_$case = $&over_before"
  echo "over_after_$case = $&over_after"
  echo "detector_gap_na_$case = $&gap_na"
  destroy $latest
end

* ----------------------------------------------------------------------------
* Carrier sense on a 915 MHz carrier, over and under 150 mV peak
* ----------------------------------------------------------------------------
* From the operating point, where the sense is held at 1 V, a carrier of
* 160 mV peak differential keeps the detector enabled and one of 140 mV
* lets it fall away.
alterparam vl_level = {vdd}
alterparam carrier = 1
alterparam t_gap_start = 1
foreach amplitude 0.08 0.07
  alterparam level = $amplitude
  reset
  let t_max = 1/(40*915e6)
  tran $&t_max 1u 0 $&t_max
  meas tran enabled_end find v(det_en) at=1u
  set latest = $curplot
  setplot const
  let enabled_end = {$latest}.enabled_end
  if $amplitude gt 0.075
    echo "sense_on_160mv = $&enabled_end"
  else
    echo "sense_on_140mv = $&enabled_end"
  end
  destroy $latest
end
rusage
.endc
.end
