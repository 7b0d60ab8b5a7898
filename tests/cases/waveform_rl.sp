915 MHz sine into 760 ohm parallel 20 nH, transient
* ============================================================================
* waveform_rl.sp               Sine into 760 ohm parallel 20 nH
* ============================================================================
* The inductor starts at zero current, so its current keeps a constant
* offset of 0.5 V / (w L) that whole periods reject.

Vrf     in  0  dc 0  sin(0 0.5 915meg)
Vsense  in  a  0
R1      a   0  760
L1      a   0  20n

.control
tran 27.3224p 32.7869n 0 27.3224p
wrdata waveform_rl_tran.txt v(in) i(vsense)
quit
.endc
.end
