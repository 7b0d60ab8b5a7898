* ============================================================================
* source.sp                    Balanced 50 ohm source of fixed power
* ============================================================================
* pav_dbm, r_source and f_carrier are parameters of the harness.

* open-circuit differential amplitude for the available power
.param v_source  = {sqrt(8*r_source*1e-3*pow(10, pav_dbm/10))}

* ----------------------------------------------------------------------------
* Balanced 50 ohm source
* ----------------------------------------------------------------------------
* The centre node src_c floats, as the feed of a dipole does. The common
* mode of the die pins is then set by the block and the ESD paths only.
* A source centred on ground holds the pump capacitors through the series
* inductors, and the chain then takes about 1 us to settle.
Vsrcp src_p src_c dc 0 ac {v_source/2} sin(0 {v_source/2} {f_carrier})
Vsrcn src_c src_n dc 0 ac {v_source/2} sin(0 {v_source/2} {f_carrier})
Rsrcp src_p port_p {r_source/2}
Rsrcn src_n port_n {r_source/2}
