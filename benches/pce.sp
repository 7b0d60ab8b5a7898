power conversion efficiency of the harvester at VL = vdd and IL = 5 uA
* ============================================================================
* pce.sp                       PCE at the 50 ohm port
* ============================================================================
* signoff places the models, the temperature, the seed, vdd (the VL target)
* and the harvester cell after the title line.

.include $ROOT/benches/harness.sp
.include $ROOT/benches/edges.sp
.include $ROOT/benches/source.sp
.include $ROOT/benches/limiter.sp
.include $ROOT/benches/detector.sp
.model controller d_cosim(simulation="$ROOT/build/rtl/limiter_controller.so")

* The limiter is idle and its detector enabled, as in the sensitivity bench.
Xdut  rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester
Vvl   vl   0 {vdd}
.ic v(det_sense) = 1

* The search starts the pins at the common mode that cancels the shift of
* its first point, so that they land near their settled level, which the
* ESD paths would take about 50 us to reach.
.param cm_start = 0
.ic v(rfp) = {cm_start} v(rfn) = {cm_start}

.csparam vl_held = {vdd}

.control
set bench = pce
set detector_probe

* At 5 uA a point read at its first check is already near its steady
* state. Across the nine corners, searches with and without this setting
* gave pce within 0.12 points of per cent and Pav within 0.018 dB.
set first_check_read
let target = 5e-6
setcs benches = "$ROOT/benches"
source $benches/search.ngs

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
* The load power and both port powers come from the same whole periods, the
* last window of the reported point. A search that did not converge prints
* no figure, so the rows fail.
echo "settled = $&settled"
echo "bracketed = $&bracketed"
echo "converged = $&converged"
echo "points = $&points"
echo "drifting = $&drifting"
if settled and converged
  let p_load = vl_held*point_il[report_point]
  let p_vi   = point_p_vi[report_point]
  let p_fft  = point_p_fft[report_point]
  let p_av   = 1e-3*10^(report/10)
  if p_vi gt 0 and p_fft gt 0 and p_load gt 0
    source $benches/pce_figures.ngs
    let il_ua  = 1e6*il_report
    let pin_uw = 1e6*p_fft
    echo "pav_dbm = $&report"
    echo "il_ua = $&il_ua"
    echo "pin_fft_uw = $&pin_uw"
    echo "pce_pct = $&pce_pct"
    echo "pce_vi_pct = $&pce_vi_pct"
    echo "pce_fft_pct = $&pce_fft_pct"
    echo "pce_delta_pct = $&pce_delta_pct"
    echo "pce_available_pct = $&pce_available_pct"
  else
    echo "pce: a power of the reported point is not positive (load $&p_load, v*i $&p_vi, fft $&p_fft W)"
  end
end
rusage
.endc
.end
