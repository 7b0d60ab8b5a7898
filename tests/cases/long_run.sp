long run of the harvester: IL over 2000 carrier periods at one Pav
* ============================================================================
* long_run.sp                  IL of one point over 2000 carrier periods
* ============================================================================
* The circuit is that of benches/sensitivity.sp. Like that bench, this deck
* takes its models, seed, vdd and cells from the head of a deck that
* signoff wrote, up to its line .include cells.spice, and is run in that
* run's folder:
*
*   sed -n '1,/^\.include cells\.spice/p' RUN/run.sp > RUN/long.sp
*   sed 1d tests/cases/long_run.sp >> RUN/long.sp
*   cd RUN && ROOT=$PROJECT ngspice -b -D pav=PAV long.sp
*
* It prints the mean IL of every 20-period window, from the integral of
* i(Vvl) read at period edges, as the bench reads it.

.include $ROOT/benches/harness.sp

Xdut  rfp rfn vl 0 vdrv gate gate gate harvester
Vvl   vl   0 {vdd}
Vgate gate 0 0
Vedge edge 0 pulse(0 1 0 {0.025/f_carrier} {0.025/f_carrier} {0.475/f_carrier} {1/f_carrier})
Redge edge 0 1meg

.control
let period  = 1/f_carrier
let step    = period/40
let periods = 2000
let window  = 20
alterparam pav_dbm = $pav
reset
let t_end = (periods + 0.5)*period
tran $&step $&t_end 0 $&step

let charge = integ(i(Vvl))
let edge   = window
while edge le periods
  let at_low  = (edge - window)*period
  let at_high = edge*period
  let low     = floor(mean(time lt at_low)*length(time) + 0.5)
  let high    = floor(mean(time lt at_high)*length(time) + 0.5)
  let q_low   = 0
  if low ge 1
    let q_low = charge[low - 1] + (charge[low] - charge[low - 1])*(at_low - time[low - 1])/(time[low] - time[low - 1])
  end
  let q_high = charge[high - 1] + (charge[high] - charge[high - 1])*(at_high - time[high - 1])/(time[high] - time[high - 1])
  let il = (q_high - q_low)/(window*period)
  echo "window $&edge $&il"
  let edge = edge + window
end
rusage totcputime
.endc
.end
