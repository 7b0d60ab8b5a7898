sensitivity of the harvester: Pav for IL = 1 uA at VL = vdd
* ============================================================================
* sensitivity.sp               Sensitivity search on the available power
* ============================================================================
* signoff places the models, the temperature, the seed, vdd (the VL target)
* and the harvester cell after the title line.

.include $ROOT/benches/harness.sp

Xdut  rfp rfn vl 0 vdrv gate gate gate harvester
Vvl   vl   0 {vdd}
Vgate gate 0 0

* Vedge drives nothing. Its corners put a time point on every carrier period
* edge, so the integral of IL is read there exactly and the carrier ripple
* on i(Vvl) cancels window by window.
Vedge edge 0 pulse(0 1 0 {0.025/f_carrier} {0.025/f_carrier} {0.475/f_carrier} {1/f_carrier})
Redge edge 0 1meg

.control

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
let period     = 1/f_carrier
let step       = period/40
let agreement  = 0.005
let loose      = 0.05
let nearby     = 1.2
let ratio_most = 0.995
let flat       = 1e-5
let target     = 1e-6
let floor_il   = 1e-8
let far_below  = 0.1*target
let far_above  = 10*target
let resolution = 0.05
let most       = 14
let first_end  = -20
let second_end = -12
let low_end    = -35
let high_end   = 5
let missing    = -1e30

* Checks in carrier periods. Each check fits the last 40 % of the run so
* far, in four windows of a tenth of it, so the windows grow with the tail.
* A resume restarts the integration with tiny steps, and the match rings for
* about ten periods after it, so every check at least doubles the last one
* and its windows start 15 periods or more after that resume.
compose checks values 80 160 320 640 1280
let last_check = checks[length(checks) - 1]

* From end_rules on, a point that has not settled may be taken at its least
* window or by its side. One that neither rule decides runs on to the next
* check, and at the last check it stops the search.
let end_rules  = 640

* Phases of the search
let taking_first  = 0
let taking_second = 1
let widening_low  = 2
let widening_high = 3
let refining      = 4

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
let phase     = taking_first
let pav       = first_end
let points    = 0
let settled   = 1
let bracketed = 0
let converged = 0
let busy      = 1
let side      = 0
let prev_pav  = 0
let prev_f    = 0
let prev_il   = 0
let prev_side_only = 0
let drifting  = 0
let report    = high_end
let il_report = 0
let il_known  = 0

while busy

* ----------------------------------------------------------------------------
* One point: transient from the operating point, fitted check by check
* ----------------------------------------------------------------------------
* Window means come from the integral of i(Vvl), interpolated at exact period
* edges. meas avg over a window drops the part steps at its ends, and with
* the carrier ripple on i(Vvl) that moved a 10-period mean by up to 11 nA.
* meas find keeps only about seven digits, too few for the fit.
*
* The tail of IL is taken as geometric. Three successive window means m1, m2
* and m3 then give the limit m3 - (m3 - m2)^2/((m3 - m2) - (m2 - m1))
* (Aitken). A point is settled when the limits from windows 1 to 3 and 2 to 4
* agree within agreement, and the later one is reported.
  alterparam pav_dbm = $&pav
  reset
  let turn   = 0
  let check  = checks[turn]
  let t_stop = (check + 0.5)*period
  let t_end  = (last_check + 1)*period
  stop when time > $&t_stop
  tran $&step $&t_end 0 $&step
  set latest = $curplot
  setplot const
  let points = points + 1
  let il     = missing
  let side_only = 0
  let waiting = 1
  while waiting
    let width = check/10
    setplot $latest
*   i(Vvl) is the load current, what the block delivers less the detector
*   budget that the harness draws from vl.
    let charge  = integ(i(Vvl))
    let charges = 0*vector(5) + missing
    let edge = 0
    while edge le 4
      let at    = (check - (4 - edge)*width)*period
      let after = floor(mean(time lt at)*length(time) + 0.5)
      if after ge 1 and after lt length(time)
        let before = after - 1
        let charges[edge] = charge[before] + (charge[after] - charge[before])*(at - time[before])/(time[after] - time[before])
      end
      let edge = edge + 1
    end
    setplot const
    let q = {$latest}.charges
    if q[0] le missing/2 or q[1] le missing/2 or q[2] le missing/2 or q[3] le missing/2 or q[4] le missing/2
      echo "sensitivity: no current measured at $&pav dBm"
      let waiting = 0
    else
      let span = width*period
      let m_1  = (q[1] - q[0])/span
      let m_2  = (q[2] - q[1])/span
      let m_3  = (q[3] - q[2])/span
      let m_4  = (q[4] - q[3])/span
      let d_1  = m_2 - m_1
      let d_2  = m_3 - m_2
      let d_3  = m_4 - m_3

*     A step under flat of the current, or of a tenth of the target below
*     that, is taken as no step, so numerical noise on a settled current is
*     never extrapolated.
      let level = abs(m_4)
      if level lt far_below
        let level = far_below
      end
      let still = flat*level
      let limit_a = m_3
      if abs(d_2) gt still
        let limit_a = m_3 - d_2*d_2/(d_2 - d_1)
      end
      let limit_b = m_4
      if abs(d_3) gt still
        let limit_b = m_4 - d_3*d_3/(d_3 - d_2)
      end

*     A ratio near 1 is a drift, not a tail, and its limit is noise.
      let fits_a = 0
      let fits_b = 0
      if abs(d_2) le ratio_most*abs(d_1) or abs(d_2) le still
        let fits_a = 1
      end
      if abs(d_3) le ratio_most*abs(d_2) or abs(d_3) le still
        let fits_b = 1
      end
      let fits = fits_a*fits_b

*     Below a tenth of the target the limits need only agree within the
*     tolerance of that tenth, because such a point matters only for its
*     side of 1 uA.
      let scale = abs(limit_b)
      if scale lt far_below
        let scale = far_below
      end

*     A point more than a factor of nearby from the target serves the search
*     only by its side and a rough slope, so its limits need agree only
*     within loose.
      let tolerance = agreement
      if limit_b lt target/nearby and m_4 lt target/nearby
        let tolerance = loose
      end
      if limit_b gt nearby*target and m_4 gt nearby*target
        let tolerance = loose
      end
      if fits and abs(limit_b - limit_a) le tolerance*scale
        let il = limit_b
        let waiting = 0
      else
        let extend = 1
        if check ge end_rules
*         IL falls as the pump capacitors charge and then rises again as the
*         pin common mode relaxes, which no geometric tail fits. A point whose
*         windows have turned upward and lie within loose of each other is
*         taken at its least window, a value that IL has reached and leaves
*         upward.
          let least = m_1
          let greatest = m_1
          if m_2 lt least
            let least = m_2
          end
          if m_3 lt least
            let least = m_3
          end
          if m_4 lt least
            let least = m_4
          end
          if m_2 gt greatest
            let greatest = m_2
          end
          if m_3 gt greatest
            let greatest = m_3
          end
          if m_4 gt greatest
            let greatest = m_4
          end
          let turned = 0
          if d_3 gt 0 and m_1 gt least and greatest - least le loose*abs(greatest)
            let turned = 1
          end

*         A point still drifting far from the target only shows which side
*         of 1 uA it is on. It may close the bracket but is never reported.
          let early = m_3
          let late  = m_4
          let below = 0
          let above = 0
          if early lt far_below and late lt far_below
            let below = 1
          end
*         IL starts high from the operating point and falls as the pump
*         capacitors charge, so a point under 1 uA that is still falling
*         stays under it. A rising one may still cross and is flagged.
          if early lt target and late lt early
            let below = 1
          end
          if early gt far_above and late gt far_above
            let above = 1
          end
*         The pin common mode relaxes through the ESD paths for tens of
*         microseconds, so a point well away from the target may never fit.
*         It still gives its side when both windows lie more than a factor
*         of 2 from the target and move by less than loose.
          if abs(late - early) le loose*abs(late)
            if early gt 2*target and late gt 2*target
              let above = 1
            end
            if early lt target/2 and late lt target/2
              let below = 1
            end
          end
          if turned
            echo "sensitivity: IL turned upward at $&pav dBm after $&check periods, least window taken"
            let il     = least
            let extend = 0
          end
          if turned eq 0 and (below or above)
            echo "sensitivity: IL still drifting at $&pav dBm after $&check periods, side only"
            let il        = late
            let side_only = 1
            let drifting  = drifting + 1
            let extend    = 0
          end
          if extend and check ge last_check
            echo "sensitivity: IL not settled at $&pav dBm after $&check periods"
            let extend = 0
          end
        end
        if extend eq 0
          let waiting = 0
        else
          let turn   = turn + 1
          let check  = checks[turn]
          let t_stop = (check + 0.5)*period
          delete all
          stop when time > $&t_stop
          setplot $latest
          resume
          setplot const
        end
      end
    end
  end
  delete all
  destroy $latest

  if il le missing/2
    let settled = 0
    let busy = 0
    break
  end
  echo "point $&points at $&pav dBm: IL $&il A after $&check periods, last window $&m_4 A"

* ----------------------------------------------------------------------------
* Bracket and Illinois regula falsi on ln(IL / target)
* ----------------------------------------------------------------------------
* IL under floor_il (reverse leakage, or a chain far below its threshold)
* is taken at the floor. The next step from such an end, or from a point
* that only gave its side, is a bisection.
  let il_log = il
  if il_log lt floor_il
    let il_log = floor_il
  end
  let f   = ln(il_log/target)
  let was = phase

  if was eq taking_first
    let a_pav = pav
    let a_f   = f
    let a_il  = il
    let a_side_only = side_only
    let pav   = second_end
    let phase = taking_second
  end

  if was eq taking_second
    if a_f le 0 and f ge 0
      let lo_pav = a_pav
      let lo_f   = a_f
      let lo_il  = a_il
      let lo_side_only = a_side_only
      let hi_pav = pav
      let hi_f   = f
      let hi_il  = il
      let hi_side_only = side_only
      let phase  = refining
    else
      if a_f gt 0
        let hi_pav = a_pav
        let hi_f   = a_f
        let hi_il  = a_il
        let hi_side_only = a_side_only
        let pav    = low_end
        let phase  = widening_low
      else
        let lo_pav = pav
        let lo_f   = f
        let lo_il  = il
        let lo_side_only = side_only
        let pav    = high_end
        let phase  = widening_high
      end
    end
  end

  if was eq widening_low
    if f le 0
      let lo_pav = pav
      let lo_f   = f
      let lo_il  = il
      let lo_side_only = side_only
      let phase  = refining
    else
      echo "sensitivity: IL is over the target already at $&pav dBm"
      let il_report = il
      let il_known  = 1 - side_only
      let busy = 0
    end
  end

  if was eq widening_high
    if f ge 0
      let hi_pav = pav
      let hi_f   = f
      let hi_il  = il
      let hi_side_only = side_only
      let phase  = refining
    else
      echo "sensitivity: IL stays under the target up to $&pav dBm"
      let il_report = il
      let il_known  = 1 - side_only
      let busy = 0
    end
  end

* Illinois step: an end that holds for two steps running has its weight
* halved, so the secant does not creep from one side.
  if was eq refining
    if f ge 0
      let hi_pav = pav
      let hi_f   = f
      let hi_il  = il
      let hi_side_only = side_only
      let hi_g   = f
      if side eq 1
        let lo_g = lo_g/2
      end
      let side = 1
    else
      let lo_pav = pav
      let lo_f   = f
      let lo_il  = il
      let lo_side_only = side_only
      let lo_g   = f
      if side eq -1
        let hi_g = hi_g/2
      end
      let side = -1
    end
  end

  if phase eq refining and busy
    let bracketed = 1
    if was lt refining
      let lo_g = lo_f
      let hi_g = hi_f
    end
    let width = hi_pav - lo_pav

*   A point counts as the answer only when IL reaches the target there and
*   the local secant puts the root within half the resolution below it. A
*   point under the target is never reported, however close.
    let near = 0
    if was eq refining and f ge 0 and pav ne prev_pav and il ge floor_il and prev_il ge floor_il and side_only eq 0 and prev_side_only eq 0
      let slope = (f - prev_f)/(pav - prev_pav)
      if slope gt 0 and f le slope*resolution/2
        let near = 1
      end
    end

    if near
      let report    = pav
      let il_report = il
      let il_known  = 1
      let converged = 1
      let busy      = 0
    else
*     A closed bracket reports its upper end, the least probed Pav at which
*     IL reaches the target, and only when that end settled.
      if width le resolution
        if hi_side_only eq 0
          let report    = hi_pav
          let il_report = hi_il
          let il_known  = 1
          let converged = 1
        else
          echo "sensitivity: bracket closed on a drifting upper end at $&hi_pav dBm"
        end
        let busy = 0
      else
        if points ge most
          echo "sensitivity: no convergence in $&most points"
          let busy = 0
        else
          let prev_pav = pav
          let prev_f   = f
          let prev_il  = il
          let prev_side_only = side_only
          let halve = lo_side_only + hi_side_only
          if lo_il lt floor_il
            let halve = 1
          end
          if halve gt 0
            let pav = lo_pav + width/2
          else
            let pav = lo_pav - lo_g*width/(hi_g - lo_g)
          end
          if pav lt lo_pav + width/20
            let pav = lo_pav + width/20
          end
          if pav gt hi_pav - width/20
            let pav = hi_pav - width/20
          end
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
* An unbracketed search prints the top of the range, so the row fails at
* whichever end the search ran out. A search that did not settle or did
* not converge prints no figure at all, and IL is printed only from a
* settled point.
let il_ua = 1e6*il_report
echo "settled = $&settled"
echo "bracketed = $&bracketed"
echo "converged = $&converged"
echo "points = $&points"
echo "drifting = $&drifting"
if settled
  if bracketed eq 0
    echo "pav_dbm = $&high_end"
    if il_known
      echo "il_ua = $&il_ua"
    end
  end
  if converged
    echo "pav_dbm = $&report"
    echo "il_ua = $&il_ua"
  end
end
rusage
.endc
.end
