sensitivity of the harvester: Pav for IL = 1 uA at VL = vdd
* ============================================================================
* sensitivity.sp               Sensitivity search on the available power
* ============================================================================

.include $ROOT/benches/harness.sp

Xdut  rfp rfn vl 0 vdrv gate gate gate harvester
Vvl   vl   0 {vdd}
Vgate gate 0 0

.control

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
let period     = 1/f_carrier
let step       = period/40
let lead       = 40
let window     = 20
let extra      = 6
let tolerance  = 0.02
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

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
* phase 0 and 1 take the first bracket, 2 and 3 the widened ends, 4 refines
let phase     = 0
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
* One point: transient from the operating point, checked window by window
* ----------------------------------------------------------------------------
  alterparam pav_dbm = $&pav
  reset
  let check  = lead + 2*window
  let t_stop = check*period
  let t_end  = (lead + (2 + extra)*window + 1)*period
  stop when time > $&t_stop
  tran $&step $&t_end 0 $&step
  set latest = $curplot
  setplot const
  let points = points + 1
  let il     = missing
  let side_only = 0
  let waiting = 1
  while waiting
    let t_first  = (check - 2*window)*period
    let t_second = (check - window)*period
    let t_third  = check*period
    let early    = missing
    let late     = missing
*   i(Vvl) is the load current, what the block delivers less the detector
*   budget that the harness draws from vl.
    setplot $latest
    meas tran il_early avg i(Vvl) from=$&t_first to=$&t_second > /dev/null
    meas tran il_late avg i(Vvl) from=$&t_second to=$&t_third > /dev/null
    setplot const
    let early = {$latest}.il_early
    let late  = {$latest}.il_late
    if early le missing/2 or late le missing/2
      echo "sensitivity: no current measured at $&pav dBm"
      let waiting = 0
    else
*     Below a tenth of the target the windows need only agree within 2 % of
*     that tenth, because such a point matters only for its side of 1 uA.
      let scale = abs(late)
      if scale lt far_below
        let scale = far_below
      end
      if abs(late - early) le tolerance*scale
        let il = late
        let waiting = 0
      else
        if check ge lead + (2 + extra)*window
*         A point still drifting far from the target only shows which side
*         of 1 uA it is on. It may close the bracket but is never reported.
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
          if below or above
            echo "sensitivity: IL still drifting at $&pav dBm after $&check periods, side only"
            let il        = late
            let side_only = 1
            let drifting  = drifting + 1
          else
            echo "sensitivity: IL not settled at $&pav dBm after $&check periods"
          end
          let waiting = 0
        else
          let check  = check + window
          let t_stop = check*period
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
  echo "point $&points at $&pav dBm: IL $&il A after $&check periods"

* ----------------------------------------------------------------------------
* Bracket and regula falsi on ln(IL / target)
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

  if was eq 0
    let a_pav = pav
    let a_f   = f
    let a_il  = il
    let a_side_only = side_only
    let pav   = second_end
    let phase = 1
  end

  if was eq 1
    if a_f le 0 and f ge 0
      let lo_pav = a_pav
      let lo_f   = a_f
      let lo_il  = a_il
      let lo_side_only = a_side_only
      let hi_pav = pav
      let hi_f   = f
      let hi_il  = il
      let hi_side_only = side_only
      let phase  = 4
    else
      if a_f gt 0
        let hi_pav = a_pav
        let hi_f   = a_f
        let hi_il  = a_il
        let hi_side_only = a_side_only
        let pav    = low_end
        let phase  = 2
      else
        let lo_pav = pav
        let lo_f   = f
        let lo_il  = il
        let lo_side_only = side_only
        let pav    = high_end
        let phase  = 3
      end
    end
  end

  if was eq 2
    if f le 0
      let lo_pav = pav
      let lo_f   = f
      let lo_il  = il
      let lo_side_only = side_only
      let phase  = 4
    else
      echo "sensitivity: IL is over the target already at $&pav dBm"
      let il_report = il
      let il_known  = 1 - side_only
      let busy = 0
    end
  end

  if was eq 3
    if f ge 0
      let hi_pav = pav
      let hi_f   = f
      let hi_il  = il
      let hi_side_only = side_only
      let phase  = 4
    else
      echo "sensitivity: IL stays under the target up to $&pav dBm"
      let il_report = il
      let il_known  = 1 - side_only
      let busy = 0
    end
  end

  if was eq 4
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

  if phase eq 4 and busy
    let bracketed = 1
    if was lt 4
      let lo_g = lo_f
      let hi_g = hi_f
    end
    let width = hi_pav - lo_pav

*   A point counts as the answer only when IL reaches the target there and
*   the local secant puts the root within half the resolution below it. A
*   point under the target is never reported, however close.
    let near = 0
    if was eq 4 and f ge 0 and pav ne prev_pav and il ge floor_il and prev_il ge floor_il and side_only eq 0 and prev_side_only eq 0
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
