input impedance of the harvester block at its pins
* ============================================================================
* input_impedance.sp           Block input impedance near sensitivity, TT 27 C
* ============================================================================
* Run from the project root with HARVESTER_NETLIST set to the block's netlist,
* either build/netlists/harvester.spice or build/extracted/harvester.spice:
*   HARVESTER_NETLIST=build/extracted/harvester.spice ngspice -b benches/input_impedance.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $HARVESTER_NETLIST
.temp 27

* ----------------------------------------------------------------------------
* Balanced drive with a floating common mode
* ----------------------------------------------------------------------------
* The drive floats on node cm, so the pins find their own common-mode level
* through the 10 Mohm paths, as they do in the harness, whose source centre
* floats. A drive tied to ground holds the pump capacitors, and the chain
* then settles over microseconds.
.param amp = 0.59
Vdrvp drv_p cm  dc 0 sin(0 {amp/2}  915meg)
Vdrvn drv_n cm  dc 0 sin(0 {-amp/2} 915meg)
Vinp  drv_p rfp 0
Vinn  drv_n rfn 0
Rcmp  rfp   0   10meg
Rcmn  rfn   0   10meg

Vvl   vl    0   1.2
Vgate gate  0   0
Xdut  rfp rfn vl 0 vdrv gate gate gate harvester

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Sweep of the differential amplitude
* ----------------------------------------------------------------------------
* 48 points a period. Periods 110 to 291 are split in two halves, and both
* are printed so that their agreement can be read.
let freq    = 915e6
let per     = 1/freq
let ppp     = 48
let step    = per/ppp
let tstop   = 300*per
foreach a 0.57 0.58 0.585 0.59 0.595 0.60 0.605 0.61
  alterparam amp = $a
  reset
  tran $&step $&tstop 0 $&step
  linearize v(rfp) v(rfn) i(Vinp) i(Vinn) i(Vvl)
  let half = 0
  while half < 2
    let first = ppp*(110 + 91*half)
    let last  = first + ppp*91 - 1
    let vd    = v(rfp)[first,last] - v(rfn)[first,last]
    let id    = (i(Vinp)[first,last] - i(Vinn)[first,last])/2
    let phase = 2*pi*freq*time[first,last]
    let vc    = 2*mean(vd*cos(phase))
    let vs    = 2*mean(vd*sin(phase))
    let ic    = 2*mean(id*cos(phase))
    let is    = 2*mean(id*sin(phase))
    let mag   = ic*ic + is*is
    let zr    = (vc*ic + vs*is)/mag
    let zx    = (vc*is - vs*ic)/mag
    let pin   = 1e6*mean(vd*id)
    let il    = 1e6*mean(i(Vvl)[first,last])
    let vamp  = sqrt(vc*vc + vs*vs)
    echo "amp $a half $&half  il_ua $&il  pin_uw $&pin  vamp_v $&vamp  r_ohm $&zr  x_ohm $&zx"
    let half = half + 1
  end
  destroy all
end
rusage
.endc
.end
