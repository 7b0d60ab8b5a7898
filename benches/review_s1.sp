switch held at code 7: pin amplitude and IL at -15 and +5 dBm
* ============================================================================
* review_s1.sp                 Limiter switch fully on, TT 27 C
* ============================================================================
* Run from the project root with HARVESTER_NETLIST set to the block's netlist,
* for example
*   HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b benches/review_s1.sp
* The gate buffer high level is vdrv, as the limiter drives it at code 7.
* i(Vvl) is the load current, with the detector budget of the harness drawn.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $HARVESTER_NETLIST
.include benches/harness.sp
.temp 27

Xdut  rfp rfn vl 0 vdrv gate gate gate harvester
Vvl   vl   0 1.2
Egate gate 0 vdrv 0 1

.control
set num_threads=1
foreach level -15 5
  alterparam pav_dbm = $level
  reset
  tran 25p 400n 0 25p
  let vd = v(rfp) - v(rfn)
  meas tran il_a      avg i(Vvl) from=300n to=400n
  meas tran vdiff_max max vd       from=300n to=400n
  meas tran vgate     avg v(gate)  from=300n to=400n
  echo "pav_dbm = $level"
end
.endc
.end
