915 MHz sine into 760 ohm parallel 1.5 pF, transient and AC
* ============================================================================
* waveform_rc.sp               Sine into 760 ohm parallel 1.5 pF
* ============================================================================
* The transient takes 40 steps a period over 30 periods. The AC run writes
* the real and imaginary parts as separate vectors, so that both files hold
* "scale value" pairs.

Vrf     in  0  dc 0  sin(0 0.5 915meg)  ac 1
Vsense  in  a  0
R1      a   0  760
C1      a   0  1.5p

.control
tran 27.3224p 32.7869n 0 27.3224p
wrdata waveform_rc_tran.txt v(in) i(vsense)

ac lin 1 915meg 915meg
let v_real  = real(v(in))
let v_imag  = imag(v(in))
let i_real  = real(i(vsense))
let i_imag  = imag(i(vsense))
wrdata waveform_rc_ac.txt v_real v_imag i_real i_imag
quit
.endc
.end
