bandwidth of the harvester: least IL over the band at sensitivity + 1 dB
* ============================================================================
* bandwidth.sp                 Load current across the band
* ============================================================================
* signoff places the models, the temperature, the seed, vdd (the VL target)
* and the harvester cell after the title line.

.include $ROOT/benches/harness.sp
.include $ROOT/benches/edges.sp
.include $ROOT/benches/source.sp
.include $ROOT/benches/limiter.sp
.include $ROOT/benches/detector.sp
.include $ROOT/benches/predicted.sp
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

* The search starts at the sensitivity that pumpsizer predicts, so that its
* first bracket is narrow where the prediction holds. It widens as the
* sensitivity bench's does where it does not.
.control
set bench = bandwidth
set detector_probe
set first_at_prediction
let target = 1e-6
setcs benches = "$ROOT/benches"
source $benches/search.ngs

* ----------------------------------------------------------------------------
* Load current at the band edges and the carrier
* ----------------------------------------------------------------------------
* The carrier of the source and of the period edges moves with f_carrier.
* A frequency whose point gives only its side leaves no figure. The band
* points take 120 steps a period, because at 80 the trapezoidal rule still
* moves the match's resonance down enough to shift IL on the skirt at a band
* edge by over 1 %, and they settle to the tight agreement.
compose band values 902e6 915e6 928e6
let il_least = 1
let measured = 0
if settled and converged
  let steps_per_period = 120
  let loose_allowed    = 0
  let carrier = f_carrier
  let pav = report + 1
  let index = 0
  while index lt length(band)
    let f_carrier = band[index]
    alterparam f_carrier = $&f_carrier
    source $benches/point.ngs
    if il gt missing/2 and side_only eq 0
      let measured = measured + 1
      if il lt il_least
        let il_least = il
      end
      echo "band point at $&f_carrier Hz, $&pav dBm: IL $&il A after $&check periods"
    else
      echo "bandwidth: no settled IL at $&f_carrier Hz"
    end
    let index = index + 1
  end
  let f_carrier = carrier
  alterparam f_carrier = $&f_carrier
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
echo "settled = $&settled"
echo "converged = $&converged"
echo "measured = $&measured"
if measured eq length(band)
  let il_min_ua = 1e6*il_least
  echo "pav_dbm = $&report"
  echo "il_min_ua = $&il_min_ua"
end
rusage
.endc
.end
