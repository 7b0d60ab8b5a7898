* ============================================================================
* harness.sp                   Source, match and package
* ============================================================================
* The block is instantiated by the bench on the die pins rfp and rfn. The
* bench also includes a source, source.sp or one of its own, between src_p,
* src_n and the port nodes port_p and port_n.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param pav_dbm   = -16
.param f_carrier = 915meg
.param r_source  = 50
.param two_pi    = 6.283185307179586

.param l_bond    = 2n
.param q_bond    = 20
.param f_bond    = 900meg
.param c_pad     = 300f
.param r_esd     = 10meg

.param r_bond    = {two_pi*f_bond*l_bond/q_bond}

* carrier for the .control sections
.csparam f_carrier = {f_carrier}

* ----------------------------------------------------------------------------
* L-match on the board
* ----------------------------------------------------------------------------
* pumpsizer writes the match between port_p/port_n and brd_p/brd_n, with
* the loss of each element at the carrier as a resistor of its own.
.include match.sp

* ----------------------------------------------------------------------------
* Bond wires and pads
* ----------------------------------------------------------------------------
Lbondp brd_p  bond_p {l_bond}
Rbondp bond_p rfp    {r_bond}
Lbondn brd_n  bond_n {l_bond}
Rbondn bond_n rfn    {r_bond}
Cpadp  rfp    0      {c_pad}
Cpadn  rfn    0      {c_pad}

* pad ESD leakage, the only DC path of the pins
Resdp  rfp    0      {r_esd}
Resdn  rfn    0      {r_esd}
