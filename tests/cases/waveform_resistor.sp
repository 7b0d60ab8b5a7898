915 MHz sine of 0.5 V into 1 kohm, transient
* ============================================================================
* waveform_resistor.sp         Sine of 0.5 V into 1 kohm
* ============================================================================
* 200 steps a period, because the linear interpolant at 40 steps loses
* 0.4 % of the fundamental power. The file carries a header line of names.

Vrf     in  0  dc 0  sin(0 0.5 915meg)
Vsense  in  a  0
R1      a   0  1k

.control
tran 5.46448p 21.8580n 0 5.46448p
set wr_vecnames
wrdata waveform_resistor_tran.txt v(in) i(vsense)
quit
.endc
.end
