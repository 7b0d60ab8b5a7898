power delivered through the hand-computed match, TT 27 C
* ============================================================================
* match_check.sp               Power at the port and the pins, hand match
* ============================================================================
* Run from the project root with HARVESTER_NETLIST set to the block's netlist,
* either build/netlists/harvester.spice or build/extracted/harvester.spice:
*   HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b benches/match_check.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $HARVESTER_NETLIST
.include benches/harness.sp
.include benches/edges.sp
.temp 27

* ammeters between the die pins and the block
Vblkp rfp   blk_p 0
Vblkn rfn   blk_n 0
Vvl   vl    0     1.2
Vgate gate  0     0
Xdut  blk_p blk_n vl 0 vdrv gate gate gate harvester

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Powers over periods 110 to 291 at the predicted sensitivity
* ----------------------------------------------------------------------------
let freq  = 915e6
let per   = 1/freq
let ppp   = 48
let step  = per/ppp
let tstop = 300*per
foreach pav -17.81 -16.81
  alterparam pav_dbm = $pav
  reset
  tran $&step $&tstop 0 $&step
  linearize v(port_p) v(port_n) i(Vsrcp) i(Vsrcn) v(rfp) v(rfn) i(Vblkp) i(Vblkn) i(Vvl)
  let first  = ppp*110
  let last   = ppp*292 - 1
  let avail  = 1e6*1e-3*10^($pav/10)
  let vport  = v(port_p)[first,last] - v(port_n)[first,last]
  let iport  = (i(Vsrcp)[first,last] + i(Vsrcn)[first,last])/2
  let vpin   = v(rfp)[first,last] - v(rfn)[first,last]
  let ipin   = (i(Vblkp)[first,last] - i(Vblkn)[first,last])/2
  let port   = -1e6*mean(vport*iport)
  let block  = 1e6*mean(vpin*ipin)
  let il     = 1e6*mean(i(Vvl)[first,last])
  let phase  = 2*pi*freq*time[first,last]
  let vc     = 2*mean(vpin*cos(phase))
  let vs     = 2*mean(vpin*sin(phase))
  let ic     = 2*mean(ipin*cos(phase))
  let is     = 2*mean(ipin*sin(phase))
  let vamp   = sqrt(vc*vc + vs*vs)
  let mag    = ic*ic + is*is
  let zr     = (vc*ic + vs*is)/mag
  let zx     = (vc*is - vs*ic)/mag
  let first_harmonic = 1e6*(vc*ic + vs*is)/2
  let g_port  = 10*log10(port/avail)
  let g_block = 10*log10(block/avail)
  echo "pav $pav dBm  pav_uw $&avail  port_uw $&port  block_uw $&block  port_db $&g_port  block_db $&g_block  vamp_v $&vamp  il_ua $&il"
  echo "pav $pav dBm  fundamental_uw $&first_harmonic  r_ohm $&zr  x_ohm $&zx"
  destroy all
end
rusage
.endc
.end
