probe deck
.include $ROOT/benches/probe_inc.sp
Vvl vl 0 {vdd}
Vsw sw 0 0
Xdut rfp rfn vl 0 vdrv sw sw sw harvester
Rp rfp 0 1k
Rn rfn 0 1k
.param pav_dbm = -15
.control
op
print v(vl)
echo "probe_x = $&pav_dbm"
let a = 1
echo "root = $ROOT"
.endc
.end
