sensitivity of the harvester: Pav for IL = 1 uA at VL = vdd
* ============================================================================
* sensitivity.sp               Sensitivity search on the available power
* ============================================================================
* signoff places the models, the temperature, the seed, vdd (the VL target)
* and the harvester cell after the title line.

.include $ROOT/benches/harness.sp
.include $ROOT/benches/edges.sp
.include $ROOT/benches/source.sp
.include $ROOT/benches/limiter.sp
.include $ROOT/benches/detector.sp
.model controller d_cosim(simulation="$ROOT/build/rtl/limiter_controller.so")

* The limiter is idle: VL at vdd lies under the detector's threshold, so the
* controller holds code 0 with its clock stopped. The tag has run with a
* carrier before, so the detector is enabled with its reference settled.
Xdut  rfp rfn vl 0 vdrv sw0 sw1 sw2 harvester
Vvl   vl   0 {vdd}
.ic v(det_sense) = 1

* The search starts the pins at the common mode that cancels the shift of
* its first point, so that they land near their settled level, which the
* ESD paths would take about 50 us to reach.
.param cm_start = 0
.ic v(rfp) = {cm_start} v(rfn) = {cm_start}

.control
* setcs keeps the case of the path, which set would lower
set bench = sensitivity
set detector_probe
let target = 1e-6
setcs benches = "$ROOT/benches"
source $benches/search.ngs

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
* A search that stays under the target up to the top of the range prints
* that end, so the row fails. One that is over the target already at the
* bottom of the range has a fault in its bench, not a sensitivity, and prints
* the flag over_low_end and its IL but no Pav. A search that did not settle or did not
* converge prints no figure at all, and IL is printed only from a settled
* point. The detector's current comes from the last window of the
* reported point, with its least enable level (1 when enabled throughout).
let il_ua = 1e6*il_report
echo "settled = $&settled"
echo "bracketed = $&bracketed"
echo "converged = $&converged"
echo "points = $&points"
echo "drifting = $&drifting"
echo "over_low_end = $&over_low_end"
echo "cm_start_v = $&cm_start"
if settled
  if bracketed eq 0
    if over_low_end eq 0
      echo "pav_dbm = $&high_end"
    end
    if il_known
      echo "il_ua = $&il_ua"
    end
  end
  if converged
    echo "pav_dbm = $&report"
    echo "il_ua = $&il_ua"
    let detector_na = 1e9*point_detector[report_point]
    let detector_enabled = point_enabled[report_point]
    echo "detector_na = $&detector_na"
    echo "detector_enabled = $&detector_enabled"
  end
end
rusage
.endc
.end
