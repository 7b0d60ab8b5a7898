* ============================================================================
* limiter.sp                   Bench parts of the limiter around the block
* ============================================================================
* The bench places the block, drives the net over from its detector or a
* stand-in (0 or 1 V), and holds the line
*   .model controller d_cosim(simulation="$ROOT/build/rtl/limiter_controller.so")
* because the path is written in the deck. The code leaves as code0 to
* code2 (0 or 1 V), the clock as clock and its gate as run.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* pumpsizer writes the release clock's frequency f_release and switched
* capacitance c_clock into limiter_sizes.sp, with the detector's sizes. The
* clock spreads 30 % either way around f_release.
.include limiter_sizes.sp
.param f_drawn    = {f_release}
.param v_por      = 1.0
.param r_driver   = 1k

* ----------------------------------------------------------------------------
* Power-on reset
* ----------------------------------------------------------------------------
* The controller is held at code 0 while VL is under v_por, and until
* t_reset, which a bench sets to start the controller from reset.
.param t_reset    = 0
Bpor  por 0 V = {max(0.5*(1 - tanh(200*(v(vl) - v_por))), time < t_reset ? 1 : 0)}
Ain   [por over] [reset_d over_d] bridge_in
.model bridge_in adc_bridge(in_low=0.4 in_high=0.6)

* ----------------------------------------------------------------------------
* Release clock
* ----------------------------------------------------------------------------
* The oscillator is gated by the controller's active output and by the
* power-on reset, so it stops at code 0 and while VL is low. It draws
* C V f from VL while it runs, at f_drawn, which the overstress bench sets
* to the fast end while the clock runs at the slow one.
Vosc  osc_control 0 1
Aosc  osc_control osc_d oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[{f_release} {f_release}] duty_cycle=0.5)
Anot  reset_d powered_d gate_not
Arun  [active_d powered_d] run_d gate_and
Aclk  [osc_d run_d] clock_d gate_and
.model gate_and d_and
.model gate_not d_inverter
Bclock vl 0 I = {c_clock*f_drawn}*v(vl)*v(run)

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
* d_cosim takes a vector port most significant bit first.
Actrl [over_d clock_d reset_d] [code2_d code1_d code0_d active_d] controller
Aout  [code0_d code1_d code2_d active_d run_d clock_d] [code0 code1 code2 active run clock] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------
* Each segment gate is pulled up to vdrv or down to 0 V through r_driver,
* so the gate charge comes from vdrv. An open driver must leak far under a
* picoampere, because vdrv is held only by the chain's own leakage. With
* 1 Gohm the operating point put vdrv at 4 mV in place of 0.9 V, and the
* chain at ss_m20 then started only from -17.3 dBm.
.model driver sw(vt=0.5 vh=0.1 ron={r_driver} roff=1e15)
Bnot0 low0 0 V = 1 - v(code0)
Bnot1 low1 0 V = 1 - v(code1)
Bnot2 low2 0 V = 1 - v(code2)
Sup0  vdrv sw0 code0 0 driver
Sdn0  sw0  0   low0  0 driver
Sup1  vdrv sw1 code1 0 driver
Sdn1  sw1  0   low1  0 driver
Sup2  vdrv sw2 code2 0 driver
Sdn2  sw2  0   low2  0 driver
